import re
import sys
from pathlib import Path

import numpy as np

from hueboostpump import circuit, measure

CODE = 0                 # lowest code: the highest tap ratio
VLCD_START = 4.7         # regulation level at code 0
ENABLE_NS = 20.0
DISABLE_NS = 2000.0      # ten cycles of regulation before EN falls
STOP_NS = 6000.0

# Bench nets that the top level's ports reach.
PORT_NETS = {"vlcd": "vlcd", "vdd": "vdd", "vss": "0", "vref": "vref", "clk": "clk_pin",
             "en": "en_pin", "trim3": "trim3", "trim2": "trim2", "trim1": "trim1",
             "trim0": "trim0", "ready": "ready"}
THIN_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_01v8|sky130_fd_sc_hd__\w+")  # drawn 1.8 V devices and kit cells
RATED = {"sky130_fd_pr__pfet_g5v0d10v5": 4, "sky130_fd_pr__nfet_g5v0d10v5": 4, "sky130_fd_pr__cap_mim_m3_1": 2}  # terminals before the model


def subcircuits(text):
    """Ports, the nets of thin-oxide devices and kit cells, and the rated devices of every subcircuit."""
    cells = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "nets": set(),
                           "rated": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX" and THIN_OXIDE.search(line):
            model = next(i for i, w in enumerate(words) if THIN_OXIDE.search(w))
            cells[name]["nets"].update(w.lower() for w in words[1:model])
        elif name and words[0][0] in "xX" and RATED.keys() & {w.lower() for w in words}:
            model = next(i for i, w in enumerate(words) if w.lower() in RATED)
            kind = words[model].lower()
            if model - 1 != RATED[kind]:
                raise ValueError(f"{name}: {words[0]} has {model - 1} terminals, {kind} takes {RATED[kind]}")
            terminals = [w.lower() for w in words[1:model]]
            cells[name]["rated"].append((words[0].lower(), kind, terminals))
    return cells


def top_instances(cells, top_text):
    """Instance, cell and port map of each IP cell placed in the top level."""
    placed = []
    for line in top_text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        instance, nets, cell = words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()
        if cell in cells:
            placed.append((instance, cell, dict(zip(cells[cell]["ports"], nets))))
    return placed


def bench_node(instance, net, ports, top_ports):
    """Bench name of a net of one top-level instance."""
    if net in ports:
        outer = ports[net]
        return PORT_NETS[outer] if outer in top_ports else f"xdut.{outer}"
    return f"xdut.{instance}.{net}"


def thin_oxide_nodes(netlist_text, top_text):
    """Bench names of every net that touches a thin-oxide transistor in the IP."""
    cells = subcircuits(netlist_text)
    top = subcircuits(top_text)["hueboostpump"]
    nodes = set()
    for instance, cell, ports in top_instances(cells, top_text):
        for net in cells[cell]["nets"]:
            node = bench_node(instance, net, ports, top["ports"])
            if node not in ("0", "vdd"):
                nodes.add(node)
    return sorted(nodes)


def rated_devices(netlist_text, top_text):
    """Name, model and terminal bench names of every g5v0d10v5 device and cap_mim_m3_1 in the IP."""
    cells = subcircuits(netlist_text)
    top = subcircuits(top_text)["hueboostpump"]
    devices = []
    for instance, cell, ports in top_instances(cells, top_text):
        for device, model, terminals in cells[cell]["rated"]:
            nodes = [bench_node(instance, net, ports, top["ports"]) for net in terminals]
            devices.append((f"xdut.{instance}.{device}", model, nodes))
    return devices


def rating_stress(waves, devices, window):
    """Worst gate, drain-to-source and MIM voltage magnitudes over a window of samples.

    Each result is a name and a value. A gate name ends in the terminal that the gate is
    measured to.
    """
    window = np.asarray(window, dtype=bool)
    if not window.any():
        raise ValueError("the window holds no samples")

    def wave(node):
        if node == "0":
            return np.zeros(np.count_nonzero(window))
        if f"v({node})" not in waves:
            raise ValueError(f"no waveform for {node}")
        return waves[f"v({node})"][window]

    gate, drain, mim = {}, {}, {}
    for name, model, nodes in devices:
        if model == "sky130_fd_pr__cap_mim_m3_1":
            top, bottom = (wave(node) for node in nodes)
            mim[name] = np.max(np.abs(top - bottom))
        else:
            drain_v, gate_v, source_v, well_v = (wave(node) for node in nodes)
            for terminal, other in (("source", source_v), ("drain", drain_v), ("well", well_v)):
                gate[f"{name} gate to {terminal}"] = np.max(np.abs(gate_v - other))
            drain[name] = np.max(np.abs(drain_v - source_v))
    return measure.worst(gate), measure.worst(drain), measure.worst(mim)


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("enlow")

    netlist_text, top_text = Path(netlist).read_text(), circuit.TOP.read_text()
    watched = thin_oxide_nodes(netlist_text, top_text)
    if not any(".xdivider." in node for node in watched):
        sys.exit("enlow: no thin-oxide net found inside the divider")
    rated = rated_devices(netlist_text, top_text)
    rated_nodes = {node for _, _, nodes in rated for node in nodes} - {"0"}
    nodes = sorted((set(watched) | rated_nodes) - set(circuit.SAVED))
    deck = circuit.write_deck(folder / "enlow.sp", header, netlist, code=CODE, load_ua=0.0,
                              stop_ns=STOP_NS, vlcd_start=VLCD_START, t_enable_ns=ENABLE_NS,
                              t_disable_ns=DISABLE_NS, vdd_value=vdd, extra_nodes=nodes)
    process, _ = circuit.start(deck)
    waves, stats = circuit.finish(deck, process, extra_nodes=nodes)

    t = waves["time"]
    after = t >= DISABLE_NS * 1e-9
    if "xdut.vfb" not in watched:
        watched.append("xdut.vfb")
    highest = {node: float(max(waves[f"v({node})"][after])) for node in watched}
    worst = max(highest, key=highest.get)
    regulating = {node: float(max(waves[f"v({node})"][~after])) for node in watched}
    worst_before = max(regulating, key=regulating.get)
    lowest = {node: float(min(waves[f"v({node})"][~after])) for node in watched}
    lowest_before = min(lowest, key=lowest.get)
    # String taps and tree nodes; the trim inverters' outputs are logic at VDD.
    tree = [node for node in watched
            if (".xdivider." in node and "trim" not in node.split(".")[-1]) or node == "xdut.vfb"]
    worst_tree = max(tree, key=highest.get)
    print(f"highest thin-oxide node after EN falls: {worst}; before: {worst_before}; "
          f"in the divider: {worst_tree}; lowest before: {lowest_before}")
    (gate, gate_v), (drain, drain_v), (mim, mim_v) = rating_stress(waves, rated, after)
    print(f"after EN falls, worst g5v0d10v5 gate: {gate}; drain to source: {drain}; MIM: {mim}")
    peaks = measure.junction_peaks(waves, DISABLE_NS * 1e-9)
    junction, junction_v = measure.worst(peaks)
    main_well = measure.worst({name: value for name, value in peaks.items() if "_clamp_" not in name})
    substrate_v = measure.worst(measure.well_substrate_peaks(waves, DISABLE_NS * 1e-9))[1]
    print(f"after EN falls, worst junction: {junction}; in the transfer wells: "
          f"{main_well[0]} at {main_well[1]:.3f} V")
    for name, value in [("thin_oxide_max_v", highest[worst]),
                        ("thin_oxide_regulating_max_v", regulating[worst_before]),
                        ("thin_oxide_regulating_min_v", lowest[lowest_before]),
                        ("divider_max_v", highest[worst_tree]),
                        ("hv_gate_max_v", gate_v), ("hv_drain_max_v", drain_v), ("mim_max_v", mim_v),
                        ("junction_after_en_v", junction_v), ("well_substrate_after_en_v", substrate_v),
                        *zip(("transfer_junction_after_en_v", "clamp_junction_after_en_v"),
                             measure.split_peaks(peaks)),
                        ("vlcd_at_disable_v", float(waves["v(vlcd)"][after][0])),
                        ("vlcd_end_v", float(waves["v(vlcd)"][-1])),
                        ("kick_max_after_v", float(max(waves["v(xdut.k1)"][t >= (DISABLE_NS + 400) * 1e-9]))),
                        ("cpu_s", stats["cpu_s"]), ("points", stats["points"])]:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
