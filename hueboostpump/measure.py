import math

import numpy as np

# INPUT CHECKS


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"time must be one-dimensional, got shape {t.shape}")
    if t.size < 2:
        raise ValueError(f"too few samples: {t.size} (at least 2 needed)")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase from sample to sample")
    return t


def _signal(t, values, name, scalar=False):
    values = np.asarray(values, dtype=float)
    if scalar and values.ndim == 0:
        values = np.full(t.shape, float(values))
    if values.shape != t.shape:
        raise ValueError(f"{name} has {values.size} samples, time has {t.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds non-finite values")
    return values


def _window(t, t0, t1):
    t0 = _number(t0, "t0")
    t1 = _number(t1, "t1")
    if t1 <= t0:
        raise ValueError(f"empty window: t1 = {t1:.9g} s is not after t0 = {t0:.9g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:.9g} to {t1:.9g} s lies outside the data, "
                         f"{t[0]:.9g} to {t[-1]:.9g} s")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 2:
        raise ValueError(f"too few samples in the window {t0:.9g} to {t1:.9g} s: {inside}")
    return t0, t1


def _clipped(t, v, t0, t1):
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return times, values


def _crossings(t, v, level, upward):
    level = _number(level, "level")
    if upward:
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# EDGES


def rising_edges(t, v, level):
    """Times where v rises through level, interpolated; empty if there are none."""
    t = _time(t)
    return _crossings(t, _signal(t, v, "signal"), level, upward=True)


def falling_edges(t, v, level):
    """Times where v falls through level, interpolated; empty if there are none."""
    t = _time(t)
    return _crossings(t, _signal(t, v, "signal"), level, upward=False)


def first_crossing(t, v, level, after):
    """First time at or after `after` where v rises through level."""
    t = _time(t)
    after = _number(after, "after")
    if not t[0] <= after < t[-1]:
        raise ValueError(f"after = {after:.9g} s lies outside the data, "
                         f"{t[0]:.9g} to {t[-1]:.9g} s")
    edges = _crossings(t, _signal(t, v, "signal"), level, upward=True)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise ValueError(f"signal never rises through {level:g} after {after:.9g} s")
    return float(edges[0])


# WINDOW STATISTICS


def average(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1], trapezoidal on the sample grid."""
    t = _time(t)
    v = _signal(t, v, "signal")
    t0, t1 = _window(t, t0, t1)
    times, values = _clipped(t, v, t0, t1)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def peak_to_peak(t, v, t0, t1):
    """Maximum minus minimum of v over [t0, t1], end points interpolated."""
    t = _time(t)
    v = _signal(t, v, "signal")
    t0, t1 = _window(t, t0, t1)
    _, values = _clipped(t, v, t0, t1)
    return float(values.max() - values.min())


# SKIP CYCLES


def skip_window(t, k1, level, settle, min_cycles):
    """Window from the first K1 rising edge at or after settle to the last one.

    Every pumped cycle starts with K1 rising, so the window spans whole skip
    cycles. At least min_cycles pumped cycles must lie between its ends.
    """
    t = _time(t)
    settle = _number(settle, "settle")
    min_cycles = _number(min_cycles, "min_cycles")
    if min_cycles != int(min_cycles) or min_cycles < 1:
        raise ValueError(f"min_cycles must be a positive whole number, got {min_cycles:g}")
    edges = _crossings(t, _signal(t, k1, "K1"), level, upward=True)
    edges = edges[edges >= settle]
    if edges.size == 0:
        raise ValueError(f"K1 never rises through {level:g} after settle = {settle:.9g} s")
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise ValueError(f"only {cycles} pumped cycles after settle = {settle:.9g} s, "
                         f"{int(min_cycles)} needed")
    return float(edges[0]), float(edges[-1])


def duty(t, clk, k1, level, t0, t1):
    """Pumped cycles over clock cycles in [t0, t1), in percent."""
    t = _time(t)
    clk = _signal(t, clk, "CLK")
    k1 = _signal(t, k1, "K1")
    t0, t1 = _window(t, t0, t1)
    clocks = _crossings(t, clk, level, upward=True)
    kicks = _crossings(t, k1, level, upward=True)
    clock_count = np.count_nonzero((clocks >= t0) & (clocks < t1))
    if clock_count == 0:
        raise ValueError(f"no CLK rising edge in {t0:.9g} to {t1:.9g} s")
    kick_count = np.count_nonzero((kicks >= t0) & (kicks < t1))
    return 100.0 * kick_count / clock_count


# SUPPLY AND EFFICIENCY


def supply_current(t, i_source, t0, t1):
    """Mean current drawn from a supply, positive when the supply delivers power.

    ngspice gives a delivering voltage source a negative branch current.
    """
    current = -average(t, i_source, t0, t1)
    if current < 0:
        raise ValueError(f"the supply absorbs {-current:.6g} A on average: "
                         "check the sign and the source")
    return current


def efficiency(t, v_out, i_load, v_supply, i_supply_drawn, t0, t1):
    """Output energy over supply energy in [t0, t1], in percent.

    Currents are positive into the load and out of the supply. Every argument
    but t and v_out can be a scalar, such as a mean from supply_current.
    """
    t = _time(t)
    v_out = _signal(t, v_out, "v_out")
    i_load = _signal(t, i_load, "i_load", scalar=True)
    v_supply = _signal(t, v_supply, "v_supply", scalar=True)
    i_supply_drawn = _signal(t, i_supply_drawn, "i_supply_drawn", scalar=True)
    power_in = average(t, v_supply * i_supply_drawn, t0, t1)
    if power_in <= 0:
        raise ValueError(f"input power {power_in:.6g} W is not positive")
    return 100.0 * average(t, v_out * i_load, t0, t1) / power_in


# JUNCTIONS


def peak_forward_bias(t, anode, cathode):
    """Largest anode-to-cathode voltage; negative if always reverse biased."""
    t = _time(t)
    anode = _signal(t, anode, "anode", scalar=True)
    cathode = _signal(t, cathode, "cathode", scalar=True)
    return float(np.max(anode - cathode))


def worst(named_values):
    """Name and value of the largest entry."""
    if not named_values:
        raise ValueError("no values to compare")
    values = {name: _number(value, name) for name, value in named_values.items()}
    name = max(values, key=values.get)
    return name, values[name]


# FLOATING GATES


def quiet_samples(t, line, level, guard):
    """Samples where an active-low pulse line is high, at least guard seconds from its edges.

    A line high at the first sample counts from there, since what came before the
    data is not known; one high at the last sample counts to the end.
    """
    t = _time(t)
    line = _signal(t, line, "pulse line")
    guard = _number(guard, "guard")
    if guard < 0:
        raise ValueError(f"guard must not be negative, got {guard:g}")
    high = line >= _number(level, "level")
    rises = np.concatenate(([t[0]], _crossings(t, line, level, upward=True)))
    falls = np.concatenate((_crossings(t, line, level, upward=False), [np.inf]))
    last_rise = rises[np.searchsorted(rises, t, side="right") - 1]
    next_fall = falls[np.searchsorted(falls, t, side="left")]
    return high & (t - last_rise >= guard) & ((next_fall - t >= guard) | np.isinf(next_fall))


def offset_between_pulses(t, node, well, line, level, guard, t0):
    """Lowest and largest-magnitude node-to-well voltage after t0 where the pulse line is quiet."""
    t = _time(t)
    node = _signal(t, node, "node")
    well = _signal(t, well, "well")
    keep = quiet_samples(t, line, level, guard) & (t >= _number(t0, "t0"))
    if not keep.any():
        raise ValueError(f"no sample after t0 = {t0:.9g} s with the pulse line quiet for {guard:.3g} s")
    offset = node[keep] - well[keep]
    return float(offset.min()), float(np.abs(offset).max())


# STRETCHES OF A RUN


def stretch(waves, t0, t1):
    """Every waveform of a run restricted to the samples from t0 to t1."""
    t = _time(waves["time"])
    t0, t1 = _window(t, t0, t1)
    keep = (t >= t0) & (t <= t1)
    return type(waves)((name, _signal(t, wave, name)[keep]) for name, wave in waves.items())


# PUMP WELLS
# Bench names of the pump nets, as the whole-circuit decks save them.

CHAIN = ["vdd", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4", "vlcd"]
DEVICES = ["m1", "m2", "m3", "m4", "mr"]
PULSE_LINES = ["xdut.wan", "xdut.wbn", "xdut.wan", "xdut.wbn", "xdut.wbn"]  # hold pulse of each well
TIE_GATES = {"m1": "xdut.xmainpump.tw1", "m1_clamp": "xdut.xauxpump.tx1"}  # EN-low ties in W1 and X1


def junction_peaks(waves, t0):
    """Largest forward bias of every p+ node over its n-well: transfer devices, well
    hold switches and their restore devices, the gate clamps with their well switches, and
    the EN-low ties."""
    t = waves["time"]
    keep = t >= t0
    peaks = {}
    for stage, name in enumerate(DEVICES):
        well = waves[f"v(xdut.xmainpump.w{stage + 1})"][keep]
        tie = [TIE_GATES[name]] if name in TIE_GATES else []
        for terminal in CHAIN[stage:stage + 2] + [f"xdut.xmainpump.h{stage + 1}"] + tie:
            anode = waves[f"v({terminal})"][keep]
            peaks[f"{name}_{terminal.split('.')[-1]}"] = peak_forward_bias(t[keep], anode, well)
        clamp = waves[f"v(xdut.xauxpump.x{stage + 1})"][keep]
        tie = [TIE_GATES[f"{name}_clamp"]] if f"{name}_clamp" in TIE_GATES else []
        for terminal in CHAIN[stage:stage + 2] + [f"xdut.g{stage + 1}"] + tie:
            anode = waves[f"v({terminal})"][keep]
            peaks[f"{name}_clamp_{terminal.split('.')[-1]}"] = peak_forward_bias(t[keep], anode, clamp)
    return peaks


def split_peaks(peaks):
    """Worst transfer-well and worst clamp-well figure of a junction_peaks result."""
    transfer = {name: value for name, value in peaks.items() if "_clamp_" not in name}
    clamp = {name: value for name, value in peaks.items() if "_clamp_" in name}
    return worst(transfer)[1], worst(clamp)[1]


def well_substrate_peaks(waves, t0):
    """Largest forward bias of the substrate over each pump n-well, transfer devices and clamps."""
    t = waves["time"]
    keep = t >= t0
    peaks = {}
    for stage, name in enumerate(DEVICES):
        for kind, well in (("well", f"v(xdut.xmainpump.w{stage + 1})"),
                           ("clamp", f"v(xdut.xauxpump.x{stage + 1})")):
            level = waves[well][keep]
            peaks[f"{name}_{kind}"] = peak_forward_bias(t[keep], 0 * level, level)
    return peaks


def floating_gate_offsets(waves, t0, vdd, guard):
    """Each hold gate's offset from its well where its hold pulse is quiet.

    Returns {"h1": (lowest, largest magnitude), ..., "h5": (...)} in volts.
    """
    t = waves["time"]
    offsets = {}
    for stage in range(1, 6):
        offsets[f"h{stage}"] = offset_between_pulses(
            t, waves[f"v(xdut.xmainpump.h{stage})"], waves[f"v(xdut.xmainpump.w{stage})"],
            waves[f"v({PULSE_LINES[stage - 1]})"], vdd / 2, guard, t0)
    return offsets
