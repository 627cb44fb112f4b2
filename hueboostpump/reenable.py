from pathlib import Path

from hueboostpump import circuit, measure
from hueboostpump.enlow import rated_devices, rating_stress
from hueboostpump.startup import trim_code

ENABLE_NS = 20.0
DISABLE_NS = 4000.0      # twenty cycles of regulation at 20 uA from the held-code start
OFF_NS = 20000.0
REENABLE_NS = DISABLE_NS + OFF_NS
STOP_NS = REENABLE_NS + 80000.0
LOAD_UA = 20.0
VLCD_START = 5.0
BACK_V = 4.5
DISCHARGE_OHM = 10e3
LEVELS = ["vlcd", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4", "xdut.g5"] + circuit.WELLS[1:] \
    + circuit.HOLD_GATES[1:] + circuit.CLAMP_WELLS[1:]

# The load stays on while EN is low. From 1 us after EN falls until 0.5 us before it rises,
# a bench resistor also empties VLCD, which stands in for an off time of milliseconds: the
# chain and its wells keep what they hold, and VLCD ends below 1 mV.
DISCHARGE = """\
vdischarge discharge 0 pwl(0 0 {on}n 0 {on_edge}n 1 {off}n 1 {off_edge}n 0)
bdischarge vlcd 0 i=v(vlcd)*v(discharge)/{ohm}
"""


def junctions(waves, prefix):
    peaks = measure.junction_peaks(waves, waves["time"][0])
    transfer, clamp = measure.split_peaks(peaks)
    name, value = measure.worst(peaks)
    substrate = measure.worst(measure.well_substrate_peaks(waves, waves["time"][0]))[1]
    return name, [(f"{prefix}junction_v", value), (f"{prefix}transfer_junction_v", transfer),
                  (f"{prefix}clamp_junction_v", clamp), (f"{prefix}well_substrate_v", substrate)]


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("reenable")

    rated = rated_devices(Path(netlist).read_text(), circuit.TOP.read_text())
    nodes = sorted({node for _, _, terminals in rated for node in terminals}
                   - {"0"} - set(circuit.SAVED))
    discharge = DISCHARGE.format(on=DISABLE_NS + 1000, on_edge=DISABLE_NS + 1010,
                                 off=REENABLE_NS - 510, off_edge=REENABLE_NS - 500, ohm=DISCHARGE_OHM)
    deck = circuit.write_deck(folder / "reenable.sp", header, netlist, code=trim_code(), load_ua=LOAD_UA,
                              stop_ns=STOP_NS, vlcd_start=VLCD_START, t_enable_ns=ENABLE_NS,
                              t_disable_ns=DISABLE_NS, t_reenable_ns=REENABLE_NS, vdd_value=vdd,
                              load="startup", extra=discharge, stop_rise=(REENABLE_NS, BACK_V + 0.05),
                              extra_nodes=nodes)
    waves, stats = circuit.finish(deck, circuit.start(deck)[0], extra_nodes=nodes)
    t = waves["time"]
    t_fall, t_rise = (DISABLE_NS + 1) * 1e-9, (REENABLE_NS + 1) * 1e-9
    t_back = measure.first_crossing(t, waves["v(vlcd)"], BACK_V, t_rise)

    # EN LOW AND THE RESTART
    off = measure.stretch(waves, t_fall, t_rise)
    restart = measure.stretch(waves, t_rise, t_back)
    after_fall = t >= t_fall
    (gate, gate_v), (drain, drain_v), (mim, mim_v) = rating_stress(waves, rated, after_fall)
    (off_gate, off_gate_v), _, (off_mim, off_mim_v) = rating_stress(waves, rated, after_fall & (t <= t_rise))
    off_worst, off_printed = junctions(off, "off_")
    restart_worst, restart_printed = junctions(restart, "restart_")

    # Extracted devices lose their schematic names, so each worst one is printed with its nets.
    nets = {name: " ".join(terminals) for name, _, terminals in rated}
    named = {label: f"{label} ({nets[label.split()[0]]})" for label in (gate, drain, mim, off_gate, off_mim)}
    print(f"after EN falls, worst g5v0d10v5 gate: {named[gate]}; drain to source: {named[drain]}; "
          f"MIM: {named[mim]}")
    print(f"while EN is low, worst gate: {named[off_gate]}; MIM: {named[off_mim]}")
    print(f"worst junction while EN is low: {off_worst}; from the rise to {BACK_V} V: {restart_worst}")
    at_rise = int(t.searchsorted(t_rise))
    printed = [("hv_gate_max_v", gate_v), ("hv_drain_max_v", drain_v), ("mim_max_v", mim_v),
               ("off_hv_gate_max_v", off_gate_v), ("off_mim_max_v", off_mim_v)]
    printed += off_printed + restart_printed
    printed += [("t_back_us", 1e6 * (t_back - t_rise))]
    printed += [(f"rise_{node.split('.')[-1]}_v", float(waves[f"v({node})"][at_rise])) for node in LEVELS]
    printed += [("cpu_s", stats["cpu_s"]), ("points", stats["points"])]
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
