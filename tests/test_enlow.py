from hueboostpump.enlow import thin_oxide_nodes

CELLS = """\
.subckt divider VLCD VSS VDD TRIM3 TRIM2 TRIM1 TRIM0 VFB
XR1 VLCD T0 VSS sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XMN1 T0 TRIM0 VFB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29
XMP1 VFB NTRIM0 T0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
.subckt mainpump VDD VSS N1 VLCD
XM1 VLCD N1 VDD W1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4
.ends
"""

TOP = """\
.subckt hueboostpump VLCD VDD VSS VREF CLK EN TRIM3 TRIM2 TRIM1 TRIM0 READY
xdivider VLCD VSS VDD TRIM3 TRIM2 TRIM1 TRIM0 VFB divider
xmainpump VDD VSS N1 VLCD mainpump
.ends hueboostpump
"""


def test_thin_oxide_nets_map_to_bench_names():
    nodes = thin_oxide_nodes(CELLS, TOP)
    assert "xdut.xdivider.t0" in nodes
    assert "xdut.xdivider.ntrim0" in nodes
    assert "xdut.vfb" in nodes
    assert "trim0" in nodes


def test_thick_oxide_and_resistor_nets_are_left_out():
    nodes = thin_oxide_nodes(CELLS, TOP)
    assert not any("mainpump" in node or node == "vlcd" for node in nodes)
    assert "vdd" not in nodes and "0" not in nodes
