# Model bench bands away from the settled one on held sources

The model bench runs the settled band of each FCW at I = 0, 32, 48, 64, 80, 96 and 127, its two neighbours at I = 64, and the unit, geometry and df/dvbp runs on the real bias_mirror, both weight_dac and their logic drivers. The two bands around each other level's target, and around FCW 6 on the ring slowed by the level-switching run's ring step, run at I = 0 and 127 on sources held at the levels of one transient of the real bias and DACs. The other bands run at I = 64 alone, where band search reads them, and the model holds them flat over their codes (signoff sim model at 11a15ac, schematic).

A calibration that lands in such a flat band reads no gain and ends in cal_fail (doc/failures/level_step_flat_band.md). Otherwise only the 0.75 ns between a band switch and its weights sees them. The real blocks read 0.045 to 0.067%, 0.078 to 0.128% and 0.023 to 0.027% below the held sources at I = 64 at tt, ss and ff. With the far bands of the committed ss file cut to I = 64, the relock's mean switch from FCW 6 to 12 moved from 21.1 to 17.4 ps (model at 857e711).

Fix: none yet. Every band on the real blocks at three codes costs more CPU than the model bench's budget holds.
