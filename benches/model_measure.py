"""Model bench measurements"""

import numpy as np

from model.measure import MeasurementError

# Resampled transition record
RECORD_STEP = 2e-12
RECORD_LENGTH = 3.8e-9
# The received lobe may trail the bridge's drive pulse by the coil's own delay.
LOBE_LAG = 100e-12
# Slope of a detector crossing, fitted over this span either side
SLOPE_SPAN = 4e-12


def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated; direction +1 rising, -1 falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1]] if direction > 0 else change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    return time[change] + (level - v0) * (time[change + 1] - time[change]) / (v1 - v0)


def _trace(waves, name, source):
    if name not in waves:
        raise MeasurementError(f"{source}: {name} is missing")
    values = np.asarray(waves[name], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{source}: {name} is empty or holds a value that is not finite")
    return values


def _one(edges, what):
    if edges.size != 1:
        raise MeasurementError(f"{what}: {edges.size} edges found where one is expected")
    return float(edges[0])


# Strobe line
def swept_delays(time, clock, line, level, windows):
    """Rising and falling delay through the line at each code of a stepped run.

    windows holds, for each code, the span in which it holds and the count of its first measured clock edge
    (rising on even counts, falling on odd ones); the code's rising and falling delays come from that edge and
    the next. The line's output and the clock both start low, so the n-th output edge of a direction belongs
    to the clock's n-th edge of that direction. An edge that enters the line before its code holds or leaves
    after the code's span fails, and so does an output pulse or gap far from half a period, which a swallowed
    or extra edge would leave.
    """
    time = np.asarray(time, dtype=float)
    found = {}
    for direction in (+1, -1):
        reference = crossings(time, clock, level, direction)
        if reference.size < 2:
            raise MeasurementError(f"the clock has {reference.size} edges of that direction, at least 2 are needed")
        edges = crossings(time, line, level, direction)
        found[direction] = (reference, edges[edges > reference[0]])
    period = float(np.median(np.diff(found[+1][0])))
    widths = np.diff(np.sort(np.concatenate([found[+1][1], found[-1][1]])))
    if widths.size and (widths.min() < 0.25 * period or widths.max() > 0.75 * period):
        raise MeasurementError(f"the line's output holds a pulse or gap of {widths.min() * 1e12:.0f} to "
                               f"{widths.max() * 1e12:.0f} ps in a {period * 1e12:.0f} ps clock")
    delays = {+1: [], -1: []}
    for start, end, first in windows:
        for count in (first, first + 1):
            direction = +1 if count % 2 == 0 else -1
            reference, edges = found[direction]
            index = count // 2
            if index >= reference.size or index >= edges.size:
                raise MeasurementError(f"clock edge {count} never leaves the line")
            enter, leave = reference[index], edges[index]
            if enter < start or leave > end:
                raise MeasurementError(f"clock edge {count} is in the line from {enter * 1e9:.3f} to "
                                       f"{leave * 1e9:.3f} ns, outside its code's span of {start * 1e9:.3f} to "
                                       f"{end * 1e9:.3f} ns")
            delays[direction].append(leave - enter)
    return np.array(delays[+1]), np.array(delays[-1])


def strobe_figures(rise, fall):
    """Step, range and the table of delays after code 0 from every code's rising and falling delay.

    The step is the largest change between neighbouring codes on either edge, either way. The range is
    the smaller of the two edges' last code less first. The table is the mean of both edges, because
    the even comparators strobe on the rising edge and the odd ones on the falling edge.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != (64,) or fall.shape != (64,):
        raise MeasurementError(f"strobe delays of {rise.size} and {fall.size} codes, 64 are needed")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("a strobe delay is not a finite number")
    step = max(np.max(np.abs(np.diff(rise))), np.max(np.abs(np.diff(fall))))
    reach = min(rise[-1] - rise[0], fall[-1] - fall[0])
    table = 0.5 * (rise + fall)
    return float(step), float(reach), table - table[0]


# Pulse
def main_lobe(time, difference, drive, level, sign, start, stop):
    """Peak of sign * difference while the drive pulse that begins in [start, stop] is high, plus the lag."""
    rises = crossings(time, drive, level, +1)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise MeasurementError(f"no drive pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    falls = crossings(time, drive, level, -1)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError("the drive pulse never ends")
    inside = (time >= rises[0]) & (time <= falls[0] + LOBE_LAG)
    peak = float(np.max(sign * difference[inside]))
    if peak <= 0:
        raise MeasurementError(f"no main lobe of sign {sign:+d} while the bridge drives the coil")
    return peak


def transition_record(time, current, edge):
    """The current on a uniform axis from the data edge, RECORD_LENGTH long."""
    axis = np.arange(0.0, RECORD_LENGTH + RECORD_STEP / 2, RECORD_STEP)
    if edge + axis[-1] > time[-1]:
        raise MeasurementError("the run ends before the transition's record does")
    return axis, np.interp(edge + axis, time, current)


# Current into the coil at each terminal: vcoil feeds tx_p and vcoil_n feeds tx_n from the bridge
TERMINAL_CURRENTS = {"tx_p": "i(vcoil)", "tx_n": "i(vcoil_n)"}


def pulse_figures(waves, vdd, rise_window, fall_window, source="pulse"):
    """Current into the coil at each terminal for the isolated rise and fall, and the received main lobe of each
    polarity, in mA and mV."""
    time = _trace(waves, "time", source)
    din = _trace(waves, "v(din)", source)
    difference = _trace(waves, "v(rx_p)", source) - _trace(waves, "v(rx_n)", source)
    currents = {terminal: _trace(waves, name, source) for terminal, name in TERMINAL_CURRENTS.items()}
    level = vdd / 2
    rise = _one(crossings(time, din, level, +1), f"{source}: rising data edge")
    fall = _one(crossings(time, din, level, -1), f"{source}: falling data edge")
    if not (rise_window[0] <= rise <= rise_window[1] and fall_window[0] <= fall <= fall_window[1]):
        raise MeasurementError(f"{source}: data edges at {rise * 1e9:.2f} and {fall * 1e9:.2f} ns, "
                               "outside their windows")
    records = {}
    for terminal, current in currents.items():
        axis, rise_current = transition_record(time, current, rise)
        _, fall_current = transition_record(time, current, fall)
        records[terminal] = {"rise": rise_current * 1e3, "fall": fall_current * 1e3}
    positive = main_lobe(time, difference, _trace(waves, "v(up)", source), level, +1, rise, rise + 0.5e-9)
    negative = main_lobe(time, difference, _trace(waves, "v(dn)", source), level, -1, fall, fall + 0.5e-9)
    return {"time_ps": axis * 1e12,
            "current_ma": records,
            "positive_mv": positive * 1e3,
            "negative_mv": negative * 1e3}


# Forwarded clock
def strobe_after_data(data_edges, strobe_edges, aperture, ui):
    """Mean time from the data edge that starts each sampled UI to the aperture centre after a strobe edge.

    The data toggle every UI, so the latest data edge before each aperture centre starts the UI it samples. The
    times are averaged as phases of the UI, because a centre that falls on a data edge reads just after it at one
    strobe edge and a UI later at the next, and their plain mean lands half a UI away from both.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    gaps = np.diff(data_edges)
    if data_edges.size < 4 or np.any(np.abs(gaps - ui) > 0.2 * ui):
        raise MeasurementError("the serialiser output does not change once every UI")
    times = []
    for edge in strobe_edges:
        centre = edge + aperture
        before = data_edges[data_edges <= centre]
        if before.size and centre - before[-1] <= ui * 1.2:
            times.append(centre - before[-1])
    if len(times) < 2:
        raise MeasurementError(f"only {len(times)} strobe edges fall among the data edges")
    phase = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / ui)))
    return float(np.mod(phase, 2 * np.pi) * ui / (2 * np.pi))


def halves(even, odd, ui):
    """Even and odd sampling times within a UI, the odd one unwrapped to within half a UI of the even one."""
    even = float(np.mod(even, ui))
    odd = float(np.mod(odd, ui))
    odd += ui * np.round((even - odd) / ui)
    return [even, odd]


def detector_slope(time, difference, start):
    """Median slope of the rising zero crossings of a lobe detector's input, after start."""
    edges = crossings(time, difference, 0.0, +1)
    edges = edges[edges > start]
    if edges.size < 2:
        raise MeasurementError(f"the lobe detector crosses its tap {edges.size} times after settling")
    slopes = []
    for edge in edges:
        after = np.interp(edge + SLOPE_SPAN, time, difference)
        before = np.interp(edge - SLOPE_SPAN, time, difference)
        slopes.append((after - before) / (2 * SLOPE_SPAN))
    slope = float(np.median(slopes))
    if slope <= 0:
        raise MeasurementError("the lobe detector's input does not rise through its tap")
    return slope


# Noise
def rms(frequency, density, weight=None):
    """rms value of a noise density (V/sqrt(Hz)) over its frequency axis, optionally weighted in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise spectrum is empty or its columns differ in length")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise spectrum has a falling frequency axis or a bad density")
    power = density ** 2 if weight is None else density ** 2 * weight
    return float(np.sqrt(np.trapezoid(power, frequency)))


def aperture_weight(frequency, aperture):
    """Power weight of a comparator that integrates its input evenly over the aperture."""
    return np.sinc(np.asarray(frequency) * aperture) ** 2


# Comparator
def flip_point(x, decisions):
    """Level of x above which a comparator decides 1, and the width of its unsettled band.

    The level is midway between the largest x decided 0 and the smallest x decided 1, and both must occur.
    A comparator whose decision depends on the one before widens the band, and the level stays at its middle.
    """
    x = np.asarray(x, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if x.shape != decisions.shape or x.size < 4:
        raise MeasurementError("decisions and inputs differ in count or are too few")
    if decisions.all() or not decisions.any():
        raise MeasurementError("the comparator decided the same way over the whole sweep")
    highest_zero = x[~decisions].max()
    lowest_one = x[decisions].min()
    if highest_zero < lowest_one:
        return float(0.5 * (highest_zero + lowest_one)), 0.0
    return float(0.5 * (highest_zero + lowest_one)), float(highest_zero - lowest_one)


def threshold_step(low, high, codes):
    """Threshold step from each threshold code's (set level, reset level) pair; offsets cancel in the pair."""
    low_level = 0.5 * (low[0] + low[1])
    high_level = 0.5 * (high[0] + high[1])
    step = (high_level - low_level) / (codes[1] - codes[0])
    if step <= 0:
        raise MeasurementError(f"the threshold falls as its code rises ({step * 1e3:.2f} mV a code)")
    return step, low_level - codes[0] * step


def trim_step(level, plus, minus, magnitude):
    """Trim step from a set comparator's level at trim 0, at +magnitude and at -magnitude (sign bit set).

    A positive trim adds to the comparator's input, so it lowers the level; the sign bit raises it.
    """
    lowered = (level - plus) / magnitude
    raised = (minus - level) / magnitude
    if lowered <= 0 or raised <= 0:
        raise MeasurementError(f"the trim moves the threshold by {-lowered * 1e3:+.2f} mV a code with the sign "
                               f"clear and {raised * 1e3:+.2f} with it set; a positive code must lower it and "
                               "the sign must raise it")
    if max(lowered, raised) > 2 * min(lowered, raised):
        raise MeasurementError(f"the trim's two signs differ by more than 2:1 ({lowered * 1e3:.2f} and "
                               f"{raised * 1e3:.2f} mV a code)")
    return 0.5 * (lowered + raised)


# Stage jitter
def log_rms(frequency, density):
    """rms value of a noise density on a logarithmic frequency axis, integrated over ln f.

    Over ln f a single pole's spectrum is a smooth bell, so a few points a decade integrate it closely.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise spectrum is empty or its columns differ in length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise spectrum has a frequency axis that is not positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise spectrum holds a bad density")
    return float(np.sqrt(np.trapezoid(density ** 2 * frequency, np.log(frequency))))


def edge_slope(time, value, level, start):
    """Slope of value through level after start: the smaller of the median rising and median falling slope."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    medians = []
    for direction in (+1, -1):
        edges = crossings(time, value, level, direction)
        edges = edges[edges > start]
        if edges.size == 0:
            word = "rises" if direction > 0 else "falls"
            raise MeasurementError(f"the node never {word} through {level:.3f} V after {start * 1e9:.2f} ns")
        slopes = [abs(np.interp(edge + SLOPE_SPAN, time, value) - np.interp(edge - SLOPE_SPAN, time, value))
                  / (2 * SLOPE_SPAN) for edge in edges]
        medians.append(float(np.median(slopes)))
    slope = min(medians)
    if slope <= 0:
        raise MeasurementError("the node has no slope at its crossings")
    return slope


def stage_jitter(noise, slope):
    """Timing jitter of a stage: its rms output noise at the switching point over its output slope there."""
    if not (np.isfinite(noise) and noise > 0):
        raise MeasurementError(f"stage noise of {noise!r} V rms")
    if not (np.isfinite(slope) and slope > 0):
        raise MeasurementError(f"stage slope of {slope!r} V/s")
    return float(noise / slope)


def quadrature(values):
    """Root of the sum of squares of independent rms contributions."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError("no contributions to sum")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("a contribution is negative or not a finite number")
    return float(np.sqrt(np.sum(values ** 2)))


def stage_biases(lines, names, level, tolerance):
    """Pin level of each stage from its 'name pin output' lines, each output within tolerance of level."""
    found = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasurementError(f"stage bias line '{line.strip()}' does not hold a name, a pin and an output")
        try:
            found[fields[0]] = (float(fields[1]), float(fields[2]))
        except ValueError:
            raise MeasurementError(f"stage bias line '{line.strip()}' holds no numbers") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no bias for stages {', '.join(missing)}")
    for name in names:
        pin, output = found[name]
        if abs(output - level) > tolerance:
            raise MeasurementError(f"stage {name} sits at {output:.3f} V, not at its switching point of "
                                   f"{level:.3f} V (pin {pin:.3f} V)")
    return {name: found[name][0] for name in names}


# Supply sensitivity
def supply_shift(nominal, raised, ui):
    """Mean time by which each edge of the nominal run moves in the raised run; every edge must have its match
    within half a UI."""
    nominal = np.asarray(nominal, dtype=float)
    raised = np.asarray(raised, dtype=float)
    if nominal.size == 0 or raised.size != nominal.size:
        raise MeasurementError(f"{nominal.size} edges at the nominal supply against {raised.size} at the raised one")
    shifts = raised - nominal
    if np.any(np.abs(shifts) > ui / 2):
        raise MeasurementError("an edge of the raised run has no match within half a UI")
    return float(np.mean(shifts))


# Strobe ring
# Intervals between timed ring edges may differ from their median by this share of it.
RING_REGULARITY = 0.05


def ring_period(time, ring, level, enable_on, enable_off, settle, cycles):
    """Mean period of the ring's rising edges while enabled, after settle edges, over cycles periods.

    The ring must sit below level before the enable rises, and after it falls the ring must stop low within
    one period, so a ring that idles high or runs on with enable low fails.
    """
    time = np.asarray(time, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if time.shape != ring.shape or time.size < 2:
        raise MeasurementError("the ring trace and its time axis differ in length or are empty")
    idle = ring[time < enable_on]
    if idle.size == 0 or np.any(idle >= level):
        raise MeasurementError("the ring is not held low before its enable rises")
    edges = crossings(time, ring, level, +1)
    running = edges[(edges > enable_on) & (edges < enable_off)]
    if running.size < settle + cycles + 1:
        raise MeasurementError(f"the ring rises {running.size} times while enabled, {settle + cycles + 1} are needed")
    timed = running[settle:settle + cycles + 1]
    intervals = np.diff(timed)
    middle = float(np.median(intervals))
    if np.any(np.abs(intervals - middle) > RING_REGULARITY * middle):
        raise MeasurementError(f"the ring's periods spread from {intervals.min() * 1e12:.0f} to "
                               f"{intervals.max() * 1e12:.0f} ps")
    period = float((timed[-1] - timed[0]) / cycles)
    late = edges[edges > enable_off + period]
    if late.size or ring[-1] >= level or time[-1] < enable_off + period:
        raise MeasurementError("the ring does not stop low within a period of its enable falling")
    return period


# Receive clock path delay
def chain_start(time, traces, level, edge, direction):
    """Time of the edge at the first trace that leads to an edge at the last one, through inverting stages.

    traces lists the node voltages from the chain's input to its output, edge is the output's edge time and
    direction its direction. Each earlier node's edge is its latest crossing before the next node's, in the
    opposite direction.
    """
    when = edge
    for trace in reversed(traces[:-1]):
        direction = -direction
        found = crossings(time, trace, level, direction)
        found = found[found < when]
        if found.size == 0:
            raise MeasurementError(f"a stage input has no edge before its output's at {when * 1e9:.3f} ns")
        when = float(found[-1])
    return when, direction


def lobe_arrival(time, difference, edge, before, after, sign=+1):
    """Time at which the largest lobe of one sign near an edge first reaches half its peak.

    The lobe is the largest value of sign * difference from before ahead of edge to after past it, and
    the arrival must come ahead of edge.
    """
    time = np.asarray(time, dtype=float)
    signed = sign * np.asarray(difference, dtype=float)
    inside = np.nonzero((time >= edge - before) & (time <= edge + after))[0]
    if inside.size < 3:
        raise MeasurementError(f"no samples of the clock receiver's input near {edge * 1e9:.3f} ns")
    peak = int(inside[np.argmax(signed[inside])])
    half = 0.5 * signed[peak]
    if half <= 0:
        raise MeasurementError(f"no lobe of sign {sign:+d} at the clock receiver's input near {edge * 1e9:.3f} ns")
    index = peak
    while index > inside[0] and signed[index - 1] >= half:
        index -= 1
    if index == inside[0]:
        raise MeasurementError(f"the lobe near {edge * 1e9:.3f} ns starts before its search window")
    low, high = signed[index - 1], signed[index]
    arrival = time[index - 1] + (half - low) * (time[index] - time[index - 1]) / (high - low)
    if arrival >= edge:
        raise MeasurementError(f"the clock edge at {edge * 1e9:.3f} ns comes before its input lobe")
    return float(arrival)
