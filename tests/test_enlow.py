import numpy as np
import pytest

from hueboostpump.enlow import rated_devices, rating_stress, thin_oxide_nodes
from hueboostpump.waveform import Waveforms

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


# RATED DEVICES

PUMP = """\
.subckt mainpump VDD VSS K1 N1 VLCD
XM1 N1 G1 VDD W1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad=0.29 as=0.29
XCW1 W1 VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XCK1 N1 K1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""

PUMP_TOP = """\
.subckt hueboostpump VLCD VDD VSS VREF CLK EN TRIM3 TRIM2 TRIM1 TRIM0 READY
xmainpump VDD VSS K1 N1 VLCD mainpump
.ends hueboostpump
"""

T = np.linspace(0.0, 1e-6, 101)


def waves(**nodes):
    columns = {"time": T}
    columns.update((f"v({name.replace('_', '.')})", value) for name, value in nodes.items())
    return Waveforms(columns)


def test_rated_devices_map_to_bench_names():
    devices = rated_devices(PUMP, PUMP_TOP)
    assert ("xdut.xmainpump.xm1", "sky130_fd_pr__pfet_g5v0d10v5",
            ["xdut.n1", "xdut.xmainpump.g1", "vdd", "xdut.xmainpump.w1"]) in devices
    assert ("xdut.xmainpump.xcw1", "sky130_fd_pr__cap_mim_m3_1", ["xdut.xmainpump.w1", "0"]) in devices
    assert len(devices) == 3


def test_garbled_device_line_fails():
    garbled = PUMP.replace("XM1 N1 G1 VDD W1", "XM1 N1 G1 VDD")
    with pytest.raises(ValueError, match="3 terminals"):
        rated_devices(garbled, PUMP_TOP)


def test_stress_of_a_known_signal():
    gate = 2.0 - 3.0 * np.sin(2 * np.pi * 1e6 * T)          # swings from -1 V to 5 V
    signals = waves(vdd=np.full_like(T, 1.8), xdut_n1=np.full_like(T, 4.0),
                    xdut_xmainpump_g1=gate, xdut_xmainpump_w1=np.full_like(T, 4.5),
                    xdut_k1=np.zeros_like(T))
    (gate_name, gate_v), (drain_name, drain_v), (mim_name, mim_v) = rating_stress(
        signals, rated_devices(PUMP, PUMP_TOP), T >= 0)
    assert gate_name == "xdut.xmainpump.xm1 gate to well"
    assert gate_v == pytest.approx(5.5, abs=0.01)
    assert drain_name == "xdut.xmainpump.xm1" and drain_v == pytest.approx(2.2)
    assert mim_name == "xdut.xmainpump.xcw1" and mim_v == pytest.approx(4.5)


def test_stress_keeps_to_the_window():
    spike = np.where(T < 0.5e-6, 9.0, 1.0)
    signals = waves(vdd=np.ones_like(T), xdut_n1=np.ones_like(T), xdut_xmainpump_g1=np.ones_like(T),
                    xdut_xmainpump_w1=spike, xdut_k1=np.ones_like(T))
    (_, gate_v), _, (_, mim_v) = rating_stress(signals, rated_devices(PUMP, PUMP_TOP), T >= 0.5e-6)
    assert gate_v == pytest.approx(0.0) and mim_v == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    devices = [("low", "sky130_fd_pr__pfet_g5v0d10v5", ["a", "b", "c", "c"]),
               ("high", "sky130_fd_pr__pfet_g5v0d10v5", ["d", "b", "c", "c"]),
               ("small", "sky130_fd_pr__cap_mim_m3_1", ["a", "c"]),
               ("large", "sky130_fd_pr__cap_mim_m3_1", ["d", "0"])][::order]
    signals = waves(a=np.full_like(T, 1.0), b=np.full_like(T, 2.0), c=np.zeros_like(T),
                    d=np.full_like(T, 6.0))
    (gate_name, gate_v), (drain_name, drain_v), (mim_name, mim_v) = rating_stress(signals, devices, T >= 0)
    assert (gate_name, gate_v) == ("high gate to drain", pytest.approx(4.0))
    assert (drain_name, drain_v) == ("high", pytest.approx(6.0))
    assert (mim_name, mim_v) == ("large", pytest.approx(6.0))


def test_missing_waveform_fails():
    signals = waves(vdd=np.ones_like(T), xdut_n1=np.ones_like(T), xdut_xmainpump_g1=np.ones_like(T),
                    xdut_k1=np.ones_like(T))
    with pytest.raises(ValueError, match="xdut.xmainpump.w1"):
        rating_stress(signals, rated_devices(PUMP, PUMP_TOP), T >= 0)


def test_empty_window_or_no_devices_fail():
    signals = waves(a=np.ones_like(T), c=np.zeros_like(T))
    devices = [("m", "sky130_fd_pr__pfet_g5v0d10v5", ["a", "c", "c", "c"])]
    with pytest.raises(ValueError, match="no samples"):
        rating_stress(signals, devices, T > 1.0)
    with pytest.raises(ValueError, match="no values"):
        rating_stress(signals, devices, T >= 0)


def test_garbled_waveform_fails():
    signals = waves(a=np.full_like(T, np.nan), c=np.zeros_like(T))
    devices = [("m", "sky130_fd_pr__pfet_g5v0d10v5", ["a", "c", "c", "c"]),
               ("c", "sky130_fd_pr__cap_mim_m3_1", ["a", "c"])]
    with pytest.raises(ValueError):
        rating_stress(signals, devices, T >= 0)
