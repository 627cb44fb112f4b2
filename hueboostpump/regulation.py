from hueboostpump import circuit, measure

TARGET_V = 5.0
TRIM_LOAD_UA = 10.0
TRIM_CODE = 8
STEP = 0.008            # trim step, share of VLCD
CODE_BASE = 0.94        # VLCD(code) = 5.0 V x (0.94 + 0.008 code) at the design centre

# Whole skip cycles are counted from K1 edges after the settle time, so every
# window starts and ends on a pumped cycle.
RUNS = {
    "trim": {"load_ua": TRIM_LOAD_UA, "stop_ns": 16000, "settle_ns": 4000, "cycles": 4},
    "load": {"load_ua": 20.0, "stop_ns": 16000, "settle_ns": 4000, "cycles": 8},
    "noload": {"load_ua": 0.0, "stop_ns": 60000, "settle_ns": 4000, "cycles": 2},
}


def held_code(vlcd_at_code8):
    """The tester's step: the code whose nominal step lands VLCD nearest 5.0 V."""
    exact = (TARGET_V / vlcd_at_code8 * (CODE_BASE + STEP * TRIM_CODE) - CODE_BASE) / STEP
    return min(15, max(0, round(exact)))


def figures(waves, load_ua, settle_ns, cycles, vdd):
    t = waves["time"]
    vlcd = waves["v(vlcd)"]
    k1 = waves["v(xdut.k1)"]
    t0, t1 = measure.skip_window(t, k1, vdd / 2, settle_ns * 1e-9, cycles)
    idd = measure.supply_current(t, waves["i(vsupply)"], t0, t1)
    result = {
        "vlcd_mean_v": measure.average(t, vlcd, t0, t1),
        "ripple_mv": 1e3 * measure.peak_to_peak(t, vlcd, t0, t1),
        "duty_pct": measure.duty(t, waves["v(clk_pin)"], k1, vdd / 2, t0, t1),
        "idd_ua": 1e6 * idd,
        "window_us": 1e6 * (t1 - t0),
    }
    if load_ua > 0:
        result["efficiency_pct"] = measure.efficiency(t, vlcd, load_ua * 1e-6, vdd, idd, t0, t1)
    return result


def run(folder, header, netlist, vdd):
    printed = []

    # TRIM AT 1.8 V AND 27 C
    trim = RUNS["trim"]
    deck = circuit.write_deck(folder / "trim.sp", header, netlist, code=TRIM_CODE,
                              load_ua=trim["load_ua"], stop_ns=trim["stop_ns"], vlcd_start=5.0,
                              overrides=".temp 27\n.param vdd=1.8\n", vdd_value=1.8)
    waves, stats = circuit.finish(deck, circuit.start(deck)[0])
    at_code8 = figures(waves, trim["load_ua"], trim["settle_ns"], trim["cycles"], 1.8)
    code = held_code(at_code8["vlcd_mean_v"])
    printed += [("trim_vlcd_code8_v", at_code8["vlcd_mean_v"]), ("trim_code", code),
                ("cpu_trim_s", stats["cpu_s"]), ("points_trim", stats["points"])]

    # HELD CODE AT THE CORNER
    started = {}
    for name in ("load", "noload"):
        settings = RUNS[name]
        deck = circuit.write_deck(folder / f"{name}.sp", header, netlist, code=code,
                                  load_ua=settings["load_ua"], stop_ns=settings["stop_ns"],
                                  vlcd_start=TARGET_V, vdd_value=vdd)
        started[name] = (deck, circuit.start(deck)[0])
    results = {name: circuit.finish(*started[name]) for name in started}

    waves, stats = results["load"]
    loaded = figures(waves, 20.0, RUNS["load"]["settle_ns"], RUNS["load"]["cycles"], vdd)
    peaks = measure.junction_peaks(waves, RUNS["load"]["settle_ns"] * 1e-9)
    worst_name, worst_value = measure.worst(peaks)
    substrate = measure.well_substrate_peaks(waves, RUNS["load"]["settle_ns"] * 1e-9)
    printed += [("vlcd_mean_v", loaded["vlcd_mean_v"]), ("ripple_mv", loaded["ripple_mv"]),
                ("efficiency_pct", loaded["efficiency_pct"]), ("pump_duty_pct", loaded["duty_pct"]),
                ("idd_load_ua", loaded["idd_ua"]), ("window_load_us", loaded["window_us"]),
                ("junction_peak_v", worst_value),
                *zip(("transfer_junction_peak_v", "clamp_junction_peak_v"), measure.split_peaks(peaks)),
                ("well_substrate_peak_v", measure.worst(substrate)[1]),
                ("cpu_load_s", stats["cpu_s"]), ("points_load", stats["points"])]
    printed += [(f"junction_{name}_v", value) for name, value in sorted(peaks.items())]

    waves, stats = results["noload"]
    idle = figures(waves, 0.0, RUNS["noload"]["settle_ns"], RUNS["noload"]["cycles"], vdd)
    printed += [("vlcd_mean_v", idle["vlcd_mean_v"]), ("idd_noload_ua", idle["idd_ua"]),
                ("ripple_noload_mv", idle["ripple_mv"]), ("duty_noload_pct", idle["duty_pct"]),
                ("window_noload_us", idle["window_us"]),
                ("cpu_noload_s", stats["cpu_s"]), ("points_noload", stats["points"])]
    return printed, worst_name


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("regulation")
    printed, worst_name = run(folder, header, netlist, vdd)
    print(f"worst junction: {worst_name}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
