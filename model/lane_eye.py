"""Eye folded from the lane's comparator input"""

import numpy as np

from model.measure import MeasurementError


def input_edges(time, trace, level):
    """Time t_k and direction d_k of every crossing of level by a logic trace, such as a pulse generator's input.

    Each edge is placed where the trace crosses level, by linear interpolation, so the data-dependent delay of
    the driver that feeds the pulse generator stays in the stimulus.
    """
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.shape != trace.shape or time.size < 2:
        raise MeasurementError("input trace is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))):
        raise MeasurementError("input trace holds a non-finite value")
    above = trace >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise MeasurementError("the input never crosses its threshold")
    launches = time[change] + (level - trace[change]) * (time[change + 1] - time[change]) / (
        trace[change + 1] - trace[change])
    return launches, np.where(above[change + 1], 1, -1)


def bit_starts(time, dout, level, sent, ui, first, last):
    """Start of every sent bit at the serialiser output.

    The phase comes from the output's edges and the whole-UI latency from the one shift, up to 40 UI, at which
    the output sampled mid-bit between first and last matches the bits sent. Any mismatch at that shift fails.
    """
    time = np.asarray(time, dtype=float)
    dout = np.asarray(dout, dtype=float)
    sent = np.asarray(sent)
    edges, _ = input_edges(time, dout, level)
    if edges.size < 4:
        raise MeasurementError("the serialiser output hardly changes")
    phase = np.angle(np.mean(np.exp(2j * np.pi * edges / ui))) % (2 * np.pi) / (2 * np.pi) * ui
    index = np.arange(sent.size)
    best = None
    for shift in range(-1, 41):
        starts = phase + (shift + index) * ui
        middle = starts + ui / 2
        inside = (middle >= first) & (middle <= last)
        if inside.sum() < 8:
            continue
        seen = np.interp(middle[inside], time, dout) >= level
        misses = int(np.count_nonzero(seen != (sent[inside] == 1)))
        if best is None or misses < best[0]:
            best = (misses, starts)
    if best is None:
        raise MeasurementError("too few bits lie between the first and last sampling times")
    if best[0]:
        raise MeasurementError(f"the serialiser output differs from the bits sent in {best[0]} places")
    return best[1]


def folded_margin(time, difference, launches, sent, threshold, span, step):
    """Worst margin against the threshold at each offset after the bits' launches.

    Bit k is sampled at launches[k] + tau. A bit that differs from the one before it is a
    transition UI and needs its lobe beyond the threshold with the transition's sign; any
    other bit is a quiet UI and needs the coil voltage inside the threshold on both sides.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    launches = np.asarray(launches, dtype=float)
    sent = np.asarray(sent)
    if time.ndim != 1 or time.shape != difference.shape or time.size < 2:
        raise MeasurementError("comparator input trace is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise MeasurementError("comparator input trace holds a non-finite value")
    if launches.size != sent.size or sent.size < 3:
        raise MeasurementError(f"{launches.size} launch times for {sent.size} bits")
    if not np.all((sent == 0) | (sent == 1)):
        raise MeasurementError("sent stream holds values other than 0 and 1")
    if threshold <= 0 or span <= 0 or step <= 0:
        raise MeasurementError("threshold, span and step must be positive")
    if launches[1] < time[0] or launches[-1] + span > time[-1]:
        raise MeasurementError("the bits' sampling offsets run past the ends of the trace")

    # Transition sign of each bit after the first
    sign = np.diff(sent.astype(int))
    starts = launches[1:]
    offsets = np.arange(0.0, span, step)
    samples = np.interp(starts[:, None] + offsets[None, :], time, difference)

    # Margin of each UI, worst over the bits
    moving = sign != 0
    margin = np.empty_like(samples)
    margin[moving] = sign[moving, None] * samples[moving] - threshold
    margin[~moving] = threshold - np.abs(samples[~moving])
    return offsets, margin.min(axis=0)


def folded_peak(time, difference, launches, sent, span, step):
    """Main-lobe peak: the largest median over the transition UIs of the lobe taken with its own sign."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    launches = np.asarray(launches, dtype=float)
    sent = np.asarray(sent)
    if time.ndim != 1 or time.shape != difference.shape or time.size < 2:
        raise MeasurementError("comparator input trace is empty or its columns differ in length")
    if launches.size != sent.size or sent.size < 3:
        raise MeasurementError(f"{launches.size} launch times for {sent.size} bits")
    if launches[1] < time[0] or launches[-1] + span > time[-1]:
        raise MeasurementError("the bits' sampling offsets run past the ends of the trace")
    sign = np.diff(sent.astype(int))
    moving = sign != 0
    if not moving.any():
        raise MeasurementError("the sent stream holds no transition")
    offsets = np.arange(0.0, span, step)
    samples = np.interp(launches[1:][moving, None] + offsets[None, :], time, difference)
    return float(np.max(np.median(sign[moving, None] * samples, axis=0)))


def eye_width(offsets, margin):
    """Width and centre of the longest run of offsets with a positive margin.

    The run's ends are placed where the margin crosses zero, by linear interpolation.
    """
    offsets = np.asarray(offsets, dtype=float)
    margin = np.asarray(margin, dtype=float)
    if offsets.ndim != 1 or offsets.shape != margin.shape or offsets.size < 2:
        raise MeasurementError("eye margin is empty or its columns differ in length")
    open_ = margin > 0
    if not open_.any():
        return 0.0, float("nan")
    best = (0.0, float("nan"))
    index = 0
    while index < open_.size:
        if not open_[index]:
            index += 1
            continue
        first = index
        while index < open_.size and open_[index]:
            index += 1
        last = index - 1
        left = offsets[first]
        if first > 0:
            left = np.interp(0.0, [margin[first - 1], margin[first]], [offsets[first - 1], offsets[first]])
        right = offsets[last]
        if last < open_.size - 1:
            right = np.interp(0.0, [margin[last + 1], margin[last]], [offsets[last + 1], offsets[last]])
        if right - left > best[0]:
            best = (float(right - left), float(0.5 * (left + right)))
    return best
