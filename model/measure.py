"""Lane measurements: bit comparison and supply energy"""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not a bit stream")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def find_offset(sent, received, lowest, highest, span):
    """Offset d in [lowest, highest] for which received[i] best matches sent[i + d] over span bits.

    Ties go to the smallest offset, so a periodic pattern resolves to its first match.
    """
    sent = _bits("sent stream", sent)
    received = _bits("received stream", received)
    if span < 1 or received.size < span:
        raise MeasurementError(f"received stream has {received.size} bits, fewer than the {span} searched")
    best = None
    for offset in range(lowest, highest + 1):
        if offset < 0 or offset + span > sent.size:
            continue
        errors = int(np.count_nonzero(received[:span] != sent[offset:offset + span]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise MeasurementError("no offset in the search range fits the sent stream")
    return best[0]


def count_errors(sent, received, offset, count):
    """Errors between received[i] and sent[i + offset] over the first count received bits."""
    sent = _bits("sent stream", sent)
    received = _bits("received stream", received)
    if count < 1:
        raise MeasurementError("nothing to compare")
    if received.size < count:
        raise MeasurementError(f"received stream has {received.size} bits, {count} needed")
    if offset < 0 or offset + count > sent.size:
        raise MeasurementError(f"offset {offset} leaves fewer than {count} sent bits")
    return int(np.count_nonzero(received[:count] != sent[offset:offset + count]))


def charge(time, current, start, stop):
    """Charge in coulombs drawn between start and stop, by the trapezoid rule on the trace's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("current trace is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("current trace holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("current trace has a time column that goes backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the trace {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def energy_per_bit_pj(supply, charges, bits):
    """Energy per bit in pJ from the charges drawn from one supply voltage."""
    if bits <= 0:
        raise MeasurementError("energy per bit needs a positive bit count")
    return supply * float(np.sum(charges)) / bits * 1e12
