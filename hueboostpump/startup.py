import os

from hueboostpump import circuit, measure
from hueboostpump.regulation import figures

ENABLE_NS = 500.0
STOP_NS = 90000.0       # 450 clock cycles; the run halts REGULATING_NS after READY rises
REGULATING_NS = 11200.0
SETTLE_NS = 1000.0      # after READY, before the regulating stretch
LOAD_UA = 20.0
CODE = 8                # the tester's starting code; the bench parameter code sets another
GUARD_NS = 20.0         # a hold gate is judged once its pulse line has been high this long


def gate_stress(waves):
    """Largest source-gate voltage of each transfer device over the run."""
    stress = {}
    for stage, name in enumerate(measure.DEVICES):
        gate = waves[f"v(xdut.g{stage + 1})"]
        for terminal in measure.CHAIN[stage:stage + 2]:
            stress[f"{name}_{terminal}"] = max(waves[f"v({terminal})"] - gate)
    return stress


def regulating_stretch(waves, vdd):
    """Figures of the run from SETTLE_NS after READY first rises to the end."""
    t = waves["time"]
    t_ready = measure.first_crossing(t, waves["v(ready)"], vdd / 2, t[0])
    t0 = t_ready + SETTLE_NS * 1e-9
    if t[-1] - t0 < 10e-6:
        raise ValueError(f"only {1e6 * (t[-1] - t0):.2f} us of regulation after READY, 10 us needed")
    loop = figures(waves, LOAD_UA, t0 * 1e9, 10, vdd)
    peaks = measure.junction_peaks(waves, t0)
    transfer, clamp = measure.split_peaks(peaks)
    offsets = measure.floating_gate_offsets(waves, t0, vdd, GUARD_NS * 1e-9)
    return {
        "t_ready_us": 1e6 * t_ready,
        "regulating_vlcd_mean_v": loop["vlcd_mean_v"],
        "regulating_ripple_mv": loop["ripple_mv"],
        "regulating_efficiency_pct": loop["efficiency_pct"],
        "regulating_duty_pct": loop["duty_pct"],
        "regulating_window_us": loop["window_us"],
        "regulating_junction_peak_v": measure.worst(peaks)[1],
        "regulating_transfer_junction_peak_v": transfer,
        "regulating_clamp_junction_peak_v": clamp,
        "regulating_well_substrate_peak_v": measure.worst(measure.well_substrate_peaks(waves, t0))[1],
        "hold_gate_offset_min_v": min(low for low, _ in offsets.values()),
        "hold_gate_offset_max_v": max(size for _, size in offsets.values()),
    }, peaks, offsets


def trim_code():
    text = os.environ.get("SIGNOFF_CODE", str(CODE))
    try:
        code = float(text)
    except ValueError:
        raise SystemExit(f"code must be a whole number from 0 to 15, got {text!r}") from None
    if code != int(code) or not 0 <= code <= 15:
        raise SystemExit(f"code must be a whole number from 0 to 15, got {text!r}")
    return int(code)


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("startup")

    deck = circuit.write_deck(folder / "startup.sp", header, netlist, code=trim_code(), load_ua=LOAD_UA,
                              stop_ns=STOP_NS, t_enable_ns=ENABLE_NS, vdd_value=vdd,
                              run_on_ns=REGULATING_NS, load="startup")
    waves, stats = circuit.finish(deck, circuit.start(deck)[0])
    t = waves["time"]
    t_enable = (ENABLE_NS + 1) * 1e-9
    t_4v5 = measure.first_crossing(t, waves["v(vlcd)"], 4.5, t_enable)
    rising = t <= t_4v5

    # START-UP, EN TO 4.5 V
    start = {"time": t[rising]}
    start.update({name: wave[rising] for name, wave in waves.items() if name != "time"})
    peaks = measure.junction_peaks(start, 0.0)
    worst_junction, worst_value = measure.worst(peaks)
    substrate = measure.well_substrate_peaks(start, 0.0)
    worst_well, worst_substrate = measure.worst(substrate)
    stress = gate_stress(start)
    worst_gate, worst_stress = measure.worst(stress)
    lowest_gate = min(min(start[f"v(xdut.g{stage})"]) for stage in range(1, 6))

    # REGULATING AFTER START-UP
    stretch, regulating_peaks, offsets = regulating_stretch(waves, vdd)

    print(f"worst junction: {worst_junction}; worst gate: {worst_gate}; worst well: {worst_well}; "
          f"worst junction regulating: {measure.worst(regulating_peaks)[0]}")
    transfer, clamp = measure.split_peaks(peaks)
    printed = [("t_4v5_us", 1e6 * (t_4v5 - t_enable)), ("junction_peak_v", worst_value),
               ("transfer_junction_peak_v", transfer), ("clamp_junction_peak_v", clamp),
               ("well_substrate_peak_v", worst_substrate),
               ("vsg_peak_v", worst_stress), ("gate_min_v", lowest_gate)]
    printed += list(stretch.items())
    printed += [("cpu_s", stats["cpu_s"]), ("points", stats["points"])]
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    for name, value in sorted(peaks.items()):
        print(f"junction_{name}_v = {value:.6g}")
    for name, value in sorted(substrate.items()):
        print(f"substrate_{name}_v = {value:.6g}")
    for name, value in sorted(regulating_peaks.items()):
        print(f"regulating_junction_{name}_v = {value:.6g}")
    for name, (lowest, largest) in sorted(offsets.items()):
        print(f"offset_{name}_min_v = {lowest:.6g}")
        print(f"offset_{name}_max_v = {largest:.6g}")


if __name__ == "__main__":
    main()
