from hueboostpump import circuit, measure
from hueboostpump.regulation import junction_peaks, well_substrate_peaks

ENABLE_NS = 500.0
STOP_NS = 90000.0       # 450 clock cycles; the run halts once VLCD passes 4.55 V
LOAD_UA = 20.0
CODE = 8


def gate_stress(waves):
    """Largest source-gate voltage of each transfer device over the run."""
    chain = ["v(vdd)"] + [f"v(xdut.n{stage})" for stage in range(1, 5)] + ["v(vlcd)"]
    stress = {}
    for stage, name in enumerate(["m1", "m2", "m3", "m4", "mr"]):
        gate = waves[f"v(xdut.g{stage + 1})"]
        for terminal in chain[stage:stage + 2]:
            stress[f"{name}_{terminal}"] = max(waves[terminal] - gate)
    return stress


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("startup")

    deck = circuit.write_deck(folder / "startup.sp", header, netlist, code=CODE, load_ua=LOAD_UA,
                              stop_ns=STOP_NS, t_enable_ns=ENABLE_NS, vdd_value=vdd,
                              stop_above=4.55, load="startup")
    waves, stats = circuit.finish(deck, circuit.start(deck)[0])
    t = waves["time"]
    t_enable = (ENABLE_NS + 1) * 1e-9
    t_4v5 = measure.first_crossing(t, waves["v(vlcd)"], 4.5, t_enable) - t_enable

    peaks = junction_peaks(waves, 0.0)
    worst_junction, worst_value = measure.worst(peaks)
    substrate = well_substrate_peaks(waves, 0.0)
    worst_well, worst_substrate = measure.worst(substrate)
    stress = gate_stress(waves)
    worst_gate, worst_stress = measure.worst(stress)
    lowest_gate = min(min(waves[f"v(xdut.g{stage})"]) for stage in range(1, 6))

    print(f"worst junction: {worst_junction}; worst gate: {worst_gate}; worst well: {worst_well}")
    for name, value in [("t_4v5_us", 1e6 * t_4v5), ("junction_peak_v", worst_value),
                        ("well_substrate_peak_v", worst_substrate),
                        ("vsg_peak_v", worst_stress), ("gate_min_v", lowest_gate),
                        ("cpu_s", stats["cpu_s"]), ("points", stats["points"])]:
        print(f"{name} = {value:.6g}")
    for name, value in sorted(peaks.items()):
        print(f"junction_{name}_v = {value:.6g}")
    for name, value in sorted(substrate.items()):
        print(f"substrate_{name}_v = {value:.6g}")


if __name__ == "__main__":
    main()
