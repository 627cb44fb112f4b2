from pathlib import Path

import numpy as np
import pytest

from hueboostpump import measure
from hueboostpump.waveform import load_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
EDGE = 1e-9


def pulses(starts, width, t_end, high=1.8, step=0.25e-9):
    """Trapezoidal pulses with 1 ns edges, sampled every step."""
    t = np.arange(0.0, t_end + step / 2, step)
    corners_t, corners_v = [0.0], [0.0]
    for start in starts:
        corners_t += [start, start + EDGE, start + width, start + width + EDGE]
        corners_v += [0.0, high, high, 0.0]
    corners_t.append(t_end)
    corners_v.append(0.0)
    return t, np.interp(t, corners_t, corners_v)


def triangle():
    """0 V to 3 V and back over 2 us, sampled densely only near the start."""
    t = np.concatenate((np.linspace(0.0, 0.2e-6, 200, endpoint=False),
                        np.linspace(0.2e-6, 2e-6, 10)))
    return t, np.interp(t, [0.0, 1e-6, 2e-6], [0.0, 3.0, 0.0])


# EDGES


def test_edges_at_mid_swing():
    t, v = pulses([10e-9, 210e-9], 100e-9, 400e-9)
    assert measure.rising_edges(t, v, 0.9) == pytest.approx([10.5e-9, 210.5e-9], abs=1e-12)
    assert measure.falling_edges(t, v, 0.9) == pytest.approx([110.5e-9, 310.5e-9], abs=1e-12)


def test_edges_of_a_wave_starting_high():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.0, 0.0, 1.0, 0.0, 1.0])
    assert measure.rising_edges(t, v, 0.25) == pytest.approx([1.25, 3.25])
    assert measure.falling_edges(t, v, 0.25) == pytest.approx([0.75, 2.75])


def test_first_crossing_picks_the_rise_after_start():
    t = np.linspace(0.0, 30e-6, 3001)
    v = np.interp(t, [0.0, 5e-6, 10e-6, 20e-6, 30e-6], [0.0, 5.0, 0.0, 0.0, 5.0])
    assert measure.first_crossing(t, v, 4.5, 0.0) == pytest.approx(4.5e-6)
    assert measure.first_crossing(t, v, 4.5, 12e-6) == pytest.approx(29e-6)
    with pytest.raises(ValueError, match="never rises through 5.5"):
        measure.first_crossing(t, v, 5.5, 0.0)


# WINDOW STATISTICS


def test_average_weights_time_not_samples():
    t, v = triangle()
    assert np.mean(v) < 1.0
    assert measure.average(t, v, 0.0, 2e-6) == pytest.approx(1.5)
    assert measure.average(t, v, 0.5e-6, 1.5e-6) == pytest.approx(2.25)
    assert measure.average(t, v, 0.25e-6, 0.75e-6) == pytest.approx(1.5)


def test_peak_to_peak_includes_window_ends():
    t, v = triangle()
    assert measure.peak_to_peak(t, v, 0.5e-6, 1.5e-6) == pytest.approx(1.5)
    assert measure.peak_to_peak(t, v, 0.5e-6, 0.9e-6) == pytest.approx(1.2)


def test_window_checks():
    t, v = triangle()
    with pytest.raises(ValueError, match="empty window"):
        measure.average(t, v, 1e-6, 1e-6)
    with pytest.raises(ValueError, match="outside the data"):
        measure.average(t, v, 1e-6, 3e-6)
    with pytest.raises(ValueError, match="too few samples in the window"):
        measure.peak_to_peak(t, v, 0.41e-6, 0.59e-6)
    with pytest.raises(ValueError, match="has 3 samples, time has 210"):
        measure.average(t, v[:3], 0.0, 1e-6)
    with pytest.raises(ValueError, match="too few samples: 1"):
        measure.average([0.0], [1.0], 0.0, 1.0)
    with pytest.raises(ValueError, match="time must increase"):
        measure.average([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)


# SKIP CYCLES


def test_skip_window_takes_first_and_last_pumped_edge():
    starts = [n * PERIOD + 20e-9 for n in (0, 2, 3, 5, 8, 9)]
    t, k1 = pulses(starts, 60e-9, 2e-6)
    first, last = measure.skip_window(t, k1, 0.9, 300e-9, 3)
    assert first == pytest.approx(starts[1] + EDGE / 2)
    assert last == pytest.approx(starts[-1] + EDGE / 2)
    first, _ = measure.skip_window(t, k1, 0.9, starts[2] + EDGE / 2, 1)
    assert first == pytest.approx(starts[2] + EDGE / 2)
    with pytest.raises(ValueError, match="only 4 pumped cycles"):
        measure.skip_window(t, k1, 0.9, 300e-9, 5)
    with pytest.raises(ValueError, match="K1 never rises"):
        measure.skip_window(t, k1, 0.9, 1.9e-6, 1)


def test_duty_of_three_in_four():
    cycles = range(40)
    clock_starts = [n * PERIOD for n in cycles]
    kick_starts = [n * PERIOD + 20e-9 for n in cycles if n % 4 != 3]
    t, clk = pulses(clock_starts, PERIOD / 2 - EDGE, 8e-6)
    _, k1 = pulses(kick_starts, 60e-9, 8e-6)
    first, last = measure.skip_window(t, k1, 0.9, 1.1e-6, 10)
    assert measure.duty(t, clk, k1, 0.9, first, last) == pytest.approx(75.0)
    assert measure.duty(t, clk, clk, 0.9, first, last) == pytest.approx(100.0)
    with pytest.raises(ValueError, match="no CLK rising edge"):
        measure.duty(t, clk, k1, 0.9, 1.05e-6, 1.15e-6)


# SUPPLY AND EFFICIENCY


def test_supply_current_sign():
    t = np.linspace(0.0, 1e-6, 1001)
    ripple = 5e-6 * np.sin(2 * np.pi * t / PERIOD)
    assert measure.supply_current(t, -20e-6 + ripple, 0.0, 1e-6) == pytest.approx(20e-6)
    with pytest.raises(ValueError, match="supply absorbs"):
        measure.supply_current(t, 20e-6 + ripple, 0.0, 1e-6)


def test_efficiency():
    t = np.linspace(0.0, 1e-6, 101)
    v_out = np.full(t.shape, 5.0)
    drawn = np.interp(t, [0.0, 0.5e-6, 1e-6], [50e-6, 150e-6, 50e-6])
    expected = pytest.approx(100 * 5.0 * 20e-6 / (1.8 * 100e-6), rel=1e-6)
    assert measure.efficiency(t, v_out, 20e-6, 1.8, drawn, 0.0, 1e-6) == expected
    assert measure.efficiency(t, v_out, 20e-6, 1.8, 100e-6, 0.0, 1e-6) == expected
    load = np.full(t.shape, 20e-6)
    supply = np.full(t.shape, 1.8)
    assert measure.efficiency(t, v_out, load, supply, drawn, 0.0, 1e-6) == expected
    with pytest.raises(ValueError, match="input power .* not positive"):
        measure.efficiency(t, v_out, 20e-6, 1.8, -drawn, 0.0, 1e-6)


# JUNCTIONS


@pytest.mark.parametrize("early, late", [(0.3, -0.1), (-0.1, 0.3)])
def test_peak_forward_bias_early_or_late(early, late):
    t = np.linspace(0.0, 1.0, 101)
    anode = np.interp(t, [0.0, 0.1, 0.2, 0.8, 0.9, 1.0], [-1.0, early, -1.0, -1.0, late, -1.0])
    assert measure.peak_forward_bias(t, anode, 0.0) == pytest.approx(0.3)
    assert measure.peak_forward_bias(t, anode, np.full(t.shape, 1.0)) == pytest.approx(-0.7)


def test_worst_in_either_order():
    assert measure.worst({"M1": -0.2, "Mr": 0.05}) == ("Mr", 0.05)
    assert measure.worst({"Mr": 0.05, "M1": -0.2}) == ("Mr", 0.05)
    with pytest.raises(ValueError, match="no values"):
        measure.worst({})


# WRDATA FILES


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_load_ngspice_output():
    waves = load_wrdata(CASES / "skip_ctrl_tran.txt", ["V(CKREG)", "v(pump)"])
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(8.56e-10)
    assert len(waves["v(ckreg)"]) == 12
    assert waves["V(LOW)"][0] == pytest.approx(1.8)


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    (" time v(vlcd)\n 0 1\n 1e-9 x2\n", r"line 3: 'x2' is not a number"),
    (" time v(vlcd)\n 0 1\n 1e-9\n", r"line 3: 1 fields, the header names 2"),
    (" time v(vlcd)\n 0 1\n 1e-9 nan\n", r"line 3: non-finite value 'nan'"),
    (" time v(vlcd)\n 0 1\n 2e-9 1\n 1e-9 1\n", r"line 4: time 1e-09 s does not increase"),
    (" time v(vlcd)\n 0 1\n", "at least two rows of data, found 1"),
    (" time v(vlcd)\n 0 1\n 0 2\n", "at least two distinct times"),
])
def test_load_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(ValueError, match=r"wave\.txt.*" + message):
        load_wrdata(write(tmp_path, text), ["v(vlcd)"])


def test_load_names_the_missing_column(tmp_path):
    path = write(tmp_path, " time v(vlcd)\n 0 1\n 1e-9 1\n")
    with pytest.raises(ValueError, match=r"wave\.txt: missing columns I\(VDD\)"):
        load_wrdata(path, ["V(VLCD)", "I(VDD)"])


def test_load_names_the_missing_file(tmp_path):
    with pytest.raises(ValueError, match=r"absent\.txt: no such file"):
        load_wrdata(tmp_path / "absent.txt", ["v(vlcd)"])


def test_load_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vlcd)\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    waves = load_wrdata(path)
    assert list(waves["time"]) == [0, 1e-9, 2e-9]
    assert list(waves["v(vlcd)"]) == [1, 3, 4]


# FLOATING GATES BETWEEN PULSES


def hold_pulses(t_end=2e-6):
    """Active-low hold pulses, 4 ns long, one a cycle at 100 ns into each cycle."""
    t, pulse = pulses([n * PERIOD + 100e-9 for n in range(int(t_end / PERIOD))], 4e-9, t_end,
                      step=0.5e-9)
    return t, 1.8 - pulse


def test_quiet_samples_wait_for_the_guard():
    t, line = hold_pulses()
    quiet = measure.quiet_samples(t, line, 0.9, 20e-9)
    assert quiet[np.searchsorted(t, 50e-9)]            # high from the start
    assert not quiet[np.searchsorted(t, 90e-9)]        # 10 ns before the pulse
    assert not quiet[np.searchsorted(t, 102e-9)]       # inside the pulse
    assert not quiet[np.searchsorted(t, 115e-9)]       # 10 ns after it ends
    assert quiet[np.searchsorted(t, 130e-9)]           # 25 ns after it ends
    assert quiet[-1]                                    # high to the end
    with pytest.raises(ValueError, match="guard must not be negative"):
        measure.quiet_samples(t, line, 0.9, -1e-9)


@pytest.mark.parametrize("first, second", [(-0.3, 0.05), (0.05, -0.3)])
def test_offset_between_pulses_ignores_the_pulse(first, second):
    t, line = hold_pulses()
    well = np.full(t.shape, 4.0)
    gate = well.copy()
    gate[(t > 100e-9) & (t < 110e-9)] -= 1.6           # the pulse pulls the gate down
    gate[(t > 500e-9) & (t < 540e-9)] += first
    gate[(t > 1300e-9) & (t < 1340e-9)] += second
    lowest, largest = measure.offset_between_pulses(t, gate, well, line, 0.9, 20e-9, 0.0)
    assert lowest == pytest.approx(-0.3)
    assert largest == pytest.approx(0.3)
    lowest, largest = measure.offset_between_pulses(t, gate, well, line, 0.9, 20e-9, 1e-6)
    assert (lowest, largest) == pytest.approx((min(second, 0.0), abs(second)))


def test_offset_between_pulses_needs_a_quiet_sample():
    t, line = hold_pulses()
    with pytest.raises(ValueError, match="no sample after"):
        measure.offset_between_pulses(t, line, line, 0 * line, 0.9, 20e-9, 0.0)
    with pytest.raises(ValueError, match="well has 3 samples"):
        measure.offset_between_pulses(t, line, line[:3], line, 0.9, 20e-9, 0.0)


# STRETCHES


def test_stretch_keeps_the_window_only():
    t, v = triangle()
    part = measure.stretch({"time": t, "v(a)": v}, 0.5e-6, 1.5e-6)
    assert part["time"][0] >= 0.5e-6 and part["time"][-1] <= 1.5e-6
    assert max(part["v(a)"]) == pytest.approx(3.0)
    assert min(part["v(a)"]) == pytest.approx(1.8)      # samples at 0.6 and 1.4 us; ends not interpolated
    assert len(part["time"]) == len(part["v(a)"])


def test_stretch_checks_its_window_and_data():
    t, v = triangle()
    with pytest.raises(ValueError, match="empty window"):
        measure.stretch({"time": t, "v(a)": v}, 1.5e-6, 0.5e-6)
    with pytest.raises(ValueError, match="outside the data"):
        measure.stretch({"time": t, "v(a)": v}, 0.5e-6, 3e-6)
    with pytest.raises(ValueError, match="v\\(a\\) has 5 samples"):
        measure.stretch({"time": t, "v(a)": v[:5]}, 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError, match="non-finite"):
        measure.stretch({"time": t, "v(a)": np.where(t > 1e-6, np.nan, v)}, 0.5e-6, 1.5e-6)
