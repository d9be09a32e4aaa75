# Test datasheet

Hand-written text before the figures.

<!-- generated part specification -->
stale figures
<!-- end of generated part specification -->

## Power

<!-- generated part power -->
<!-- end of generated part power -->

## Wire loads

<!-- generated part wire-loads -->
<!-- end of generated part wire-loads -->

## Known limits

| Item | Limit |
|---|---|
| `caiven:spec:band_high` | band_high is not met at ss |
| `caiven:spec:flow_slack` | no flow yet |
| `datasheet` | a key with no colon |

## After

Hand-written text after the figures.
