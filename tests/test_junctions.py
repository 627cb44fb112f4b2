import numpy as np
import pytest

from hueboostpump import measure
from hueboostpump.measure import junction_peaks


def _junction_waves(bump_node, bump):
    """Every watched node flat, the chain below its wells, one node with a bump."""
    t = np.linspace(0.0, 4e-6, 401)
    waves = {"time": t}
    chain = ["vdd", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4", "vlcd"]
    for number, node in enumerate(chain):
        waves[f"v({node})"] = np.full_like(t, 1.0 + number)
    for stage in range(1, 6):
        level = np.full_like(t, 2.0 + stage)
        waves[f"v(xdut.xmainpump.w{stage})"] = level
        waves[f"v(xdut.xauxpump.x{stage})"] = level + 0.5
        waves[f"v(xdut.xmainpump.h{stage})"] = level - 1.0
        waves[f"v(xdut.g{stage})"] = level - 3.0
    waves["v(xdut.xmainpump.tw1)"] = np.full_like(t, 0.5)
    waves["v(xdut.xauxpump.tx1)"] = np.full_like(t, 0.5)
    waves[f"v({bump_node})"] = waves[f"v({bump_node})"] + bump(t)
    return waves


def test_junction_peak_of_a_known_bump():
    bump = lambda t: 1.5 * np.exp(-((t - 3e-6) / 1e-7) ** 2)  # N3 rises 0.5 V over W3
    peaks = junction_peaks(_junction_waves("xdut.n3", bump), 2e-6)
    assert peaks["m3_n3"] == pytest.approx(0.5, abs=1e-3)
    assert peaks["m4_n3"] == pytest.approx(-0.5, abs=1e-3)
    assert measure.worst(peaks) == ("m3_n3", pytest.approx(0.5, abs=1e-3))


def test_junction_peak_before_the_window_is_left_out():
    bump = lambda t: 1.5 * np.exp(-((t - 1e-6) / 1e-7) ** 2)
    peaks = junction_peaks(_junction_waves("xdut.n3", bump), 2e-6)
    assert peaks["m3_n3"] == pytest.approx(-1.0, abs=1e-3)


def test_junction_peak_on_a_clamp_well():
    bump = lambda t: 4.0 * np.exp(-((t - 3e-6) / 1e-7) ** 2)  # G2 reaches 0.5 V over X2
    peaks = junction_peaks(_junction_waves("xdut.g2", bump), 0.0)
    assert measure.worst(peaks) == ("m2_clamp_g2", pytest.approx(0.5, abs=1e-3))
    assert peaks["m2_n2"] == pytest.approx(-1.0, abs=1e-3)


def test_junction_peak_of_an_en_low_tie_gate():
    bump = lambda t: 3.7 * np.exp(-((t - 3e-6) / 1e-7) ** 2)  # TW1 reaches 1.2 V over W1
    peaks = junction_peaks(_junction_waves("xdut.xmainpump.tw1", bump), 0.0)
    assert measure.worst(peaks) == ("m1_tw1", pytest.approx(1.2, abs=1e-3))
    assert peaks["m1_clamp_tx1"] == pytest.approx(-3.0, abs=1e-3)


def test_junction_peaks_need_every_well():
    waves = _junction_waves("xdut.n3", lambda t: 0 * t)
    del waves["v(xdut.xmainpump.w4)"]
    with pytest.raises(KeyError):
        junction_peaks(waves, 0.0)


def test_floating_gate_offsets_use_each_wells_own_pulse_line():
    waves = _junction_waves("xdut.n3", lambda t: 0 * t)
    t = waves["time"]
    high = np.full_like(t, 1.8)
    waves["v(xdut.wan)"] = high.copy()
    waves["v(xdut.wbn)"] = np.where((t > 1e-6) & (t < 1.01e-6), 0.0, 1.8)
    waves["v(xdut.xmainpump.h2)"] = waves["v(xdut.xmainpump.w2)"].copy()
    waves["v(xdut.xmainpump.h2)"][(t > 1e-6) & (t < 1.01e-6)] -= 3.0   # inside W2's pulse
    offsets = measure.floating_gate_offsets(waves, 0.0, 1.8, 20e-9)
    assert offsets["h1"] == pytest.approx((-1.0, 1.0))
    assert offsets["h2"] == pytest.approx((0.0, 0.0))
    assert offsets["h5"] == pytest.approx((-1.0, 1.0))
    assert sorted(offsets) == ["h1", "h2", "h3", "h4", "h5"]
    del waves["v(xdut.wbn)"]
    with pytest.raises(KeyError):
        measure.floating_gate_offsets(waves, 0.0, 1.8, 20e-9)


@pytest.mark.parametrize("clamp_worse", [True, False])
def test_split_peaks_keeps_transfer_and_clamp_apart(clamp_worse):
    bump_node = "xdut.g2" if clamp_worse else "xdut.n3"
    bump = lambda t: 4.0 * np.exp(-((t - 3e-6) / 1e-7) ** 2)
    transfer, clamp = measure.split_peaks(junction_peaks(_junction_waves(bump_node, bump), 0.0))
    if clamp_worse:
        assert (transfer, clamp) == pytest.approx((-1.0, 0.5), abs=1e-3)
    else:
        assert transfer == pytest.approx(3.0, abs=1e-3)
        assert clamp == pytest.approx(2.5, abs=1e-3)
