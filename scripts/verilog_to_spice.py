#!/usr/bin/env python3
import os
import re
import sys

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def fail(message):
    sys.exit(f"verilog_to_spice: {message}")


def kit_pin_orders():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, CELL_LIBRARY)
    try:
        with open(path) as library:
            lines = library.read().splitlines()
    except OSError as error:
        fail(f"cannot read the cell library {path}: {error.strerror}")
    orders = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def parse_netlist(text):
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\);(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        fail(f"expected exactly one module, found {len(modules)}")
    name, port_list, body = modules[0]
    ports = [port.strip() for port in port_list.split(",")]

    # DECLARATIONS AND INSTANCES
    cells = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\s", statement):
            if "[" in statement:
                fail(f"bus declarations are not supported: '{statement}'")
            continue
        match = re.match(r"(\S+)\s+(\S+)\s*\((.*)\)$", statement, re.S)
        if not match:
            fail(f"cannot map the statement '{statement}'")
        cell, instance, connections = match.groups()
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", connections))
        cells.append((cell, instance, pins))
    return name, ports, cells


def instance_line(cell, instance, pins, orders):
    if cell not in orders:
        fail(f"cell {cell} ({instance}) is not in the kit's SPICE library")
    if not NET.match(instance):
        fail(f"instance name '{instance}' is not a plain identifier")
    unknown = set(pins) - set(orders[cell])
    if unknown:
        fail(f"{instance} ({cell}) has pins not in the kit's subcircuit: {sorted(unknown)}")

    nets = []
    for pin in orders[cell]:
        if pin in SUPPLIES:
            nets.append(SUPPLIES[pin])
        elif pins.get(pin):
            if not NET.match(pins[pin]):
                fail(f"net '{pins[pin]}' on {instance}.{pin} is not a plain identifier")
            nets.append(pins[pin])
        elif cell == TIE_CELL:
            # A tie cell drives one output, so the other is left on its own net.
            nets.append(f"{instance}_{pin}_open")
        else:
            fail(f"pin {pin} of {instance} ({cell}) is not connected")
    return f"x{instance} {' '.join(nets)} {cell}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: verilog_to_spice.py NETLIST.v OUTPUT.spice")
    source, target = sys.argv[1:]
    try:
        with open(source) as netlist:
            text = netlist.read()
    except OSError as error:
        fail(f"cannot read {source}: {error.strerror}")

    name, ports, cells = parse_netlist(text)
    if not cells:
        fail(f"module {name} contains no cells")
    orders = kit_pin_orders()
    lines = [f".subckt {name} {' '.join(ports)} VDD VSS"]
    lines += [instance_line(cell, instance, pins, orders) for cell, instance, pins in cells]
    lines.append(f".ends {name}")

    with open(target, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
