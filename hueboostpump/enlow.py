import re
import sys
from pathlib import Path

from hueboostpump import circuit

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


def subcircuits(text):
    """Ports and the nets of thin-oxide devices and kit cells in every subcircuit of a netlist."""
    cells = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "nets": set()}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX" and THIN_OXIDE.search(line):
            model = next(i for i, w in enumerate(words) if THIN_OXIDE.search(w))
            cells[name]["nets"].update(w.lower() for w in words[1:model])
    return cells


def thin_oxide_nodes(netlist_text, top_text):
    """Bench names of every net that touches a thin-oxide transistor in the IP."""
    cells = subcircuits(netlist_text)
    top = subcircuits(top_text)["hueboostpump"]
    nodes = set()
    for line in top_text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        instance, nets, cell = words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()
        if cell not in cells:
            continue
        ports = dict(zip(cells[cell]["ports"], nets))
        for net in cells[cell]["nets"]:
            if net in ports:
                outer = ports[net]
                node = PORT_NETS[outer] if outer in top["ports"] else f"xdut.{outer}"
            else:
                node = f"xdut.{instance}.{net}"
            if node not in ("0", "vdd"):
                nodes.add(node)
    return sorted(nodes)


def main():
    folder, header, netlist, vdd = circuit.signoff_environment("enlow")

    watched = thin_oxide_nodes(Path(netlist).read_text(), circuit.TOP.read_text())
    if not any(".xdivider." in node for node in watched):
        sys.exit("enlow: no thin-oxide net found inside the divider")
    nodes = [node for node in watched if node not in circuit.SAVED]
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
    for name, value in [("thin_oxide_max_v", highest[worst]),
                        ("thin_oxide_regulating_max_v", regulating[worst_before]),
                        ("thin_oxide_regulating_min_v", lowest[lowest_before]),
                        ("divider_max_v", highest[worst_tree]),
                        ("vlcd_at_disable_v", float(waves["v(vlcd)"][after][0])),
                        ("vlcd_end_v", float(waves["v(vlcd)"][-1])),
                        ("kick_max_after_v", float(max(waves["v(xdut.k1)"][t >= (DISABLE_NS + 400) * 1e-9]))),
                        ("cpu_s", stats["cpu_s"]), ("points", stats["points"])]:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
