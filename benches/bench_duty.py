import bench_tdc
from spicerun import BenchError, emit, measure, note, parallel

SEEDS = bench_tdc.SEEDS
WORKERS = 1                     # one core per bench under signoff, as the tdc bench

# The tdc bench's record run, whose replay margin leaves one whole buffer cycle after the ring's first period.
# The first cycle is left out because the ring starts from its held operating point. Two cycles agreed within
# 0.02% at every corner and seed, so one cycle keeps a corner under 6 CPU minutes.
PERIODS = bench_tdc.RECORD_PERIODS


def duty(context, ring, net, threshold):
    """Duty figures of one net of a ring record, over its cycles that rise after the first n0 period."""
    record = context.path(ring.tag) / "ring.txt"
    figures = measure("duty", record, net, threshold, f"{ring.start:.9e}", f"{ring.record_end:.9e}")
    if figures.get("cycles", 0) < 1:
        raise BenchError(f"{ring.tag}: {net} gives no whole cycle after the ring's first period")
    return figures


def measure_seed(context, seed, device_list, nominal=None):
    """Tuned ring of one seed with its buffer output. A seed starts from the nominal ring's codes."""
    tag = f"seed{seed}"
    if seed:
        mismatch = bench_tdc.alter_lines(bench_tdc.offsets(device_list, seed))
        ring = bench_tdc.tune_ring(context, tag, nominal.band, nominal.integral, mismatch,
                                   periods=PERIODS, probes=("clk_out",))
    else:
        band, integral = bench_tdc.PRESETS[context.corner]
        ring = bench_tdc.tune_ring(context, tag, band, integral, [], tuning_first=False,
                                   periods=PERIODS, probes=("clk_out",))
    output = duty(context, ring, "clk_out", f"{0.5 * context.vdd:.6g}")
    node = duty(context, ring, "n0", "mid")
    note(f"seed {seed}: {ring.frequency / 1e9:.4f} GHz, clk_out {output['duty_pct']:.2f}% "
         f"({output['duty_min_pct']:.2f} to {output['duty_max_pct']:.2f}% a cycle), n0 {node['duty_pct']:.2f}% at its mid-swing")
    return {"ring": ring, "output": output, "node": node}


def main(context):
    if context.corner not in bench_tdc.PRESETS:
        raise BenchError(f"no preset band for corner {context.corner}")
    device_list = bench_tdc.device_table(context)
    note(f"{len(device_list)} devices carry a threshold offset")

    results = {0: measure_seed(context, 0, device_list)}
    nominal = results[0]["ring"]
    results.update(zip(SEEDS, parallel(lambda seed: measure_seed(context, seed, device_list, nominal),
                                       SEEDS, workers=WORKERS)))

    rows = ["seed,band,integral,frequency_hz,duty_pct,duty_min_pct,duty_max_pct,n0_duty_pct"]
    for seed, result in results.items():
        ring, output = result["ring"], result["output"]
        rows.append(f"{seed},{ring.band},{ring.integral},{ring.frequency:.6e},{output['duty_pct']:.4f},"
                    f"{output['duty_min_pct']:.4f},{output['duty_max_pct']:.4f},{result['node']['duty_pct']:.4f}")
    context.path("duty.csv").write_text("\n".join(rows) + "\n")

    worst_seed = max(SEEDS, key=lambda seed: results[seed]["output"]["duty_error_pct"])
    spread = [results[seed]["output"]["duty_pct"] for seed in SEEDS]
    emit("duty_nominal_pct", results[0]["output"]["duty_pct"])
    emit("n0_duty_nominal_pct", results[0]["node"]["duty_pct"])
    emit("duty_seed_min_pct", min(spread))
    emit("duty_seed_max_pct", max(spread))
    emit("frequency_ghz", results[worst_seed]["ring"].frequency / 1e9)
    emit("worst_seed", worst_seed)
    emit("error_pct", results[worst_seed]["output"]["duty_error_pct"])
    emit("cpu_seconds", context.cpu_seconds)
