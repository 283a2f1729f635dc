"""Strobe drift and the ring count"""

import math

from model.figures import FigureError, read_raw

# The logic counts ring edges over 256 cycles of the 6.4 ns word clock.
COUNT_WINDOW_PS = 256 * 6400.0
STROBE_CODES = 64


class DriftError(ValueError):
    pass


def _figure(figures, key, source):
    if key not in figures:
        raise DriftError(f"{source}: figure {key} is missing; run the model bench with strobe_ring")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriftError(f"{source}: figure {key} is not a finite number ({value!r})")
    return float(value)


def _code(figures, source):
    code = figures.get("trained_strobe_code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < STROBE_CODES:
        raise DriftError(f"{source}: figure trained_strobe_code is missing or not a strobe code ({code!r})")
    return code


def _table(figures, source):
    table = figures.get("strobe_delay_ps")
    if not isinstance(table, list) or len(table) != STROBE_CODES:
        raise DriftError(f"{source}: figure strobe_delay_ps does not hold {STROBE_CODES} delays")
    try:
        values = [float(value) for value in table]
    except (TypeError, ValueError):
        raise DriftError(f"{source}: figure strobe_delay_ps holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise DriftError(f"{source}: figure strobe_delay_ps holds a value that is not finite")
    return values


def _even_code0(figures, source):
    code0 = figures.get("strobe_code0_ps")
    if isinstance(code0, list):
        code0 = code0[0] if code0 else None
    if code0 is None:
        raise DriftError(f"{source}: figure strobe_code0_ps is missing")
    return _figure({"strobe_code0_ps": code0}, "strobe_code0_ps", source)


def nearest_copy(delta_ps, ui_ps):
    """A time difference moved by whole UIs to within half a UI of zero, since the eye repeats every UI."""
    if ui_ps <= 0:
        raise DriftError(f"a UI of {ui_ps} ps")
    return (delta_ps + ui_ps / 2) % ui_ps - ui_ps / 2


def ring_count(period_ps):
    """Ring edges over the logic's count window: 1638.4 ns over the period."""
    if not period_ps > 0:
        raise DriftError(f"a ring period of {period_ps} ps")
    return COUNT_WINDOW_PS / period_ps


def strobe_position(figures, code, source="figures"):
    """Aperture centre against the eye centre at a strobe code, within half a UI.

    The even half's aperture centre lies strobe_code0_ps plus the code's table entry after the start of
    the bit, and the model's eye centre eye_centre_ps in the same frame.
    """
    ui = _figure(figures, "ui_ps", source)
    table = _table(figures, source)
    if not 0 <= code < STROBE_CODES:
        raise DriftError(f"{source}: strobe code {code} is out of range")
    placed = _even_code0(figures, source) + table[code]
    return nearest_copy(placed - _figure(figures, "eye_centre_ps", source), ui)


def strobe_drift(train, run, train_source="training figures", run_source="running figures"):
    """Move of the strobe against the eye when a link trained at one corner runs at another, in ps.

    The strobe stays at the code trained at the first corner, so the second corner's position is taken at
    that code from its own delay table. The drift is taken to the nearest copy of the eye.
    """
    code = _code(train, train_source)
    ui = _figure(train, "ui_ps", train_source)
    return nearest_copy(strobe_position(run, code, run_source) - strobe_position(train, code, train_source), ui)


def clock_path_at(figures, code, source="figures"):
    """Receive clock path delay at a strobe code, from the delay at the trained code and the line's table."""
    table = _table(figures, source)
    trained = _code(figures, source)
    return _figure(figures, "receive_clock_path_ps", source) + table[code] - table[trained]


def ring_count_change(train, run, train_source="training figures", run_source="running figures"):
    """Ring counts at each corner and their change, running less training."""
    first = ring_count(_figure(train, "ring_period_ps", train_source))
    second = ring_count(_figure(run, "ring_period_ps", run_source))
    return first, second, second - first


def ps_per_count(train, run, train_source="training figures", run_source="running figures"):
    """Move of the receive clock path at the trained code for each count of ring change between the corners."""
    code = _code(train, train_source)
    moved = clock_path_at(run, code, run_source) - clock_path_at(train, code, train_source)
    _, _, change = ring_count_change(train, run, train_source, run_source)
    if abs(change) < 1:
        raise DriftError("the ring count changes by under one count between the corners")
    return moved / change


def ps_per_count_at_slower(train, run, train_source="training figures", run_source="running figures"):
    """Move of the receive clock path for one count at the corner with the longer ring period.

    The count is the window over the period, so a count is worth more of the path where the ring is slow.
    The path is taken as linear in the period between the two corners, which gives its slope there as the
    path's change over the period's change, times the period squared over the window.
    """
    code = _code(train, train_source)
    moved = clock_path_at(run, code, run_source) - clock_path_at(train, code, train_source)
    first = _figure(train, "ring_period_ps", train_source)
    second = _figure(run, "ring_period_ps", run_source)
    if abs(second - first) < 1e-6 * max(first, second):
        raise DriftError("the ring period is the same at both corners")
    return -moved / (second - first) * max(first, second) ** 2 / COUNT_WINDOW_PS


def smaller_margin(figures, source="figures"):
    """The smaller of the early and late margins from the trained strobe to the window's edges, in ps."""
    margins = figures.get("window_margin_ps")
    if not isinstance(margins, list) or len(margins) != 2:
        raise DriftError(f"{source}: figure window_margin_ps is missing; the window had no span at the trained code")
    values = [_figure({"margin": value}, "margin", source) for value in margins]
    return min(values)


def drift_limit(margin_ps, per_count):
    """Count change that moves the receive clock path by the smaller window margin, less one count."""
    if not margin_ps > 0:
        raise DriftError(f"a margin of {margin_ps} ps leaves no drift limit")
    if per_count == 0:
        raise DriftError("the clock path does not move with the ring count")
    return margin_ps / abs(per_count) - 1


def load(path):
    try:
        return read_raw(path)
    except FigureError as error:
        raise DriftError(str(error)) from None


def report(train, run, train_source="training figures", run_source="running figures"):
    """Every drift figure between a training and a running corner, in print order.

    The limit takes the smaller of the two corners' margins from the trained strobe to the window's edges,
    each at its own trained codes and threshold, less one count. drift_limit_counts rests on the mean ps
    per count between the corners, and drift_limit_at_slower_counts on the ps per count at the corner with
    the longer ring period, which is the smaller limit.
    """
    first, second, change = ring_count_change(train, run, train_source, run_source)
    per_count = ps_per_count(train, run, train_source, run_source)
    slower = ps_per_count_at_slower(train, run, train_source, run_source)
    code = _code(train, train_source)
    margin = min(smaller_margin(train, train_source), smaller_margin(run, run_source))
    return [
        ("trained_strobe_code", code),
        ("drift_ps", strobe_drift(train, run, train_source, run_source)),
        ("ring_count_train", first),
        ("ring_count_run", second),
        ("ring_count_change", change),
        ("clock_path_train_ps", clock_path_at(train, code, train_source)),
        ("clock_path_run_ps", clock_path_at(run, code, run_source)),
        ("ps_per_count", per_count),
        ("window_margin_ps", margin),
        ("drift_limit_counts", drift_limit(margin, per_count)),
        ("ps_per_count_at_slower", slower),
        ("drift_limit_at_slower_counts", drift_limit(margin, slower)),
    ]
