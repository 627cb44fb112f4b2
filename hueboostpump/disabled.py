from pathlib import Path

import numpy as np

from hueboostpump import circuit, measure

STOP_NS = 20000.0        # EN stays low through the whole run
LOAD_UA = 20.0           # the start-up load, which draws nothing at VLCD = 0 V
CODE = 8


def read_point(path, names):
    """An operating point written by wrdata, as two equal samples so that the waveform
    measures apply to it."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise ValueError(f"{path}: expected a header and one row of values")
    columns = [name.lower() for name in rows[0][1:]]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    waves = {name: np.full(2, float(value)) for name, value in zip(columns, rows[1][1:])}
    waves["time"] = np.array([0.0, 1e-12])
    return waves


def junction_figures(waves, prefix):
    peaks = measure.junction_peaks(waves, 0.0)
    transfer, clamp = measure.split_peaks(peaks)
    substrate = measure.worst(measure.well_substrate_peaks(waves, 0.0))[1]
    name, value = measure.worst(peaks)
    print(f"{prefix}worst junction: {name}")
    return [(f"{prefix}junction_v", value), (f"{prefix}transfer_junction_v", transfer),
            (f"{prefix}clamp_junction_v", clamp), (f"{prefix}well_substrate_v", substrate)]


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("disabled")

    deck = circuit.write_deck(folder / "disabled.sp", header, netlist, code=CODE, load_ua=LOAD_UA,
                              stop_ns=STOP_NS, t_enable_ns=10 * STOP_NS, vdd_value=vdd,
                              load="startup", operating_point=True)
    waves, stats = circuit.finish(deck, circuit.start(deck)[0])
    point = read_point(Path(deck).with_name("disabled_op.txt"), [f"v({node})" for node in circuit.SAVED])

    printed = junction_figures(point, "op_") + junction_figures(waves, "")
    levels = {"vlcd": "vlcd", "n1": "xdut.n1", "n4": "xdut.n4", "g1": "xdut.g1",
              "w1": "xdut.xmainpump.w1", "w2": "xdut.xmainpump.w2", "w5": "xdut.xmainpump.w5",
              "x1": "xdut.xauxpump.x1", "x2": "xdut.xauxpump.x2", "tw1": "xdut.xmainpump.tw1"}
    printed += [(f"op_{name}_v", float(point[f"v({node})"][0])) for name, node in levels.items()]
    printed += [("vlcd_max_v", float(max(waves["v(vlcd)"]))),
                ("idd_ua", 1e6 * measure.supply_current(waves["time"], waves["i(vsupply)"],
                                                         STOP_NS * 0.5e-9, STOP_NS * 1e-9)),
                ("cpu_s", stats["cpu_s"]), ("points", stats["points"])]
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
