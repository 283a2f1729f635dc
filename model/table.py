"""Model table for the lane logic"""

import math

import numpy as np

from model.eye import aperture_average, terminal_sum
from model.figures import COMPARATORS, STROBE_CODES, edge_currents

FORMAT_VERSION = 2
TABLE_STRENGTH = 7
CORNER_CODES = {"typical": 0, "slow": 1, "fast": 2}
OTHER_CORNER = 9
# Keep cursors out to where the response falls under this share of its peak.
CURSOR_SHARE = 0.01
MAX_CURSORS = 16


class TableError(ValueError):
    pass


def falling_response(figures):
    """Time axis and aperture-averaged received pulse of one falling transition, in ps and mV."""
    t, v = terminal_sum(figures["time_ps"], edge_currents(figures, "fall"), figures["frequency_hz"],
                        figures["victim_ohm"])
    return t, aperture_average(t, v, figures["aperture_ps"])


def table_cursors(figures, result, fall=None):
    """v(k, c) in mV, the response sampled in UI m at code c to a transition at the start of UI m - k.

    Returns the rising transition's cursors and, when fall (time, response) is given, the falling
    one's on the same samples. A strobe range of several UIs moves the main lobe across cursors. The
    samples are counted from the last UI in which a transition can reach the latest code's sample,
    so no cursor before 0 carries more than the kept share of the peak.
    """
    ui = figures["ui_ps"]
    responses = [(result["time_ps"], result["response_mv"])] + ([fall] if fall is not None else [])
    first, last = math.inf, -math.inf
    for t, v in responses:
        significant = np.nonzero(np.abs(v) > CURSOR_SHARE * np.max(np.abs(v)))[0]
        first, last = min(first, t[significant[0]]), max(last, t[significant[-1]])
    sample = figures["strobe_code0_ps"][0] + figures["strobe_delay_ps"]
    sample = sample - math.floor((sample.max() - first) / ui) * ui
    K = 1 + int(math.floor((last - sample.min()) / ui))
    if K > MAX_CURSORS:
        raise TableError(f"the response needs {K} cursors above {CURSOR_SHARE:.0%} of its peak, "
                         f"the table holds {MAX_CURSORS}")
    k = np.arange(K)
    times = k[:, None] * ui + sample[None, :]
    sampled = [np.interp(times, t, v, left=0.0, right=0.0) for t, v in responses]
    return sampled[0], (sampled[1] if fall is not None else None)


def _microvolts(values):
    return [int(round(1000 * value)) for value in values]


def write_table(path, figures, result):
    """Write the table of one corner at strength code 7 and return its rising and falling cursors in uV."""
    if figures["strength"] is not None and figures["strength"] != TABLE_STRENGTH:
        raise TableError(f"the table is written at strength code {TABLE_STRENGTH}, "
                         f"the figures are at {figures['strength']:g}")
    ring_period = figures.get("ring_period_ps")
    if ring_period is None:
        raise TableError("the figures hold no ring_period_ps, the strobe_ring period that the table's ring line "
                         "carries")
    if not ring_period > 0:
        raise TableError(f"the figures' ring_period_ps is {ring_period}, not a positive period")
    threshold_zero = figures.get("threshold_zero_mv")
    if threshold_zero is None:
        raise TableError("the figures hold no threshold_zero_mv, the comparator's threshold at code 0 that the "
                         "table's threshold_zero_uv line carries")
    v, v_fall = table_cursors(figures, result, falling_response(figures))
    delay = figures["strobe_delay_ps"] - figures["strobe_delay_ps"][0]
    lines = [
        f"# Lane model table of the {figures['corner']} corner, from its block figures",
        f"echocoil_table {FORMAT_VERSION}",
        f"corner {CORNER_CODES.get(figures['corner'], OTHER_CORNER)}",
        f"codes {STROBE_CODES}",
        f"cursors {v.shape[0]}",
        f"threshold_step_uv {_microvolts([figures['threshold_step_mv']])[0]}",
        f"threshold_zero_uv {_microvolts([threshold_zero])[0]}",
        f"trim_step_uv {_microvolts([figures['trim_step_mv']])[0]}",
        f"sigma_uv {_microvolts([figures['sigma_mv']])[0]}",
        f"crosstalk_uv {_microvolts([result['crosstalk_mv']])[0]}",
        "offset_uv " + " ".join(map(str, _microvolts(figures["offset_mv"]))),
        "delay_ps " + " ".join(str(int(round(value))) for value in delay),
        f"ring_period_ps {int(round(ring_period))}",
    ]
    cursors = np.array([_microvolts(row) for row in v], dtype=int)
    falls = np.array([_microvolts(row) for row in v_fall], dtype=int)
    for k, row in enumerate(cursors):
        lines.append(f"cursor {k} " + " ".join(map(str, row)))
    for k, row in enumerate(falls):
        lines.append(f"fall {k} " + " ".join(map(str, row)))
    lines.append("end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return cursors, falls


def read_table(path):
    """Read a table back, checking every line's keyword and count."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TableError(f"table {path} cannot be read: {error}") from None

    def take(keyword, count):
        if not rows:
            raise TableError(f"table {path} ends before {keyword}")
        row = rows.pop(0)
        if row[0] != keyword or len(row) != count + 1:
            raise TableError(f"table {path}: expected {keyword} with {count} values, found {' '.join(row[:3])}")
        try:
            return [int(value) for value in row[1:]]
        except ValueError:
            raise TableError(f"table {path}: {keyword} holds a value that is not an integer") from None

    table = {"version": take("echocoil_table", 1)[0]}
    if table["version"] == 1:
        raise TableError(f"table {path} is format 1, which has no threshold_zero_uv line; write it again from its "
                         f"figures to get format {FORMAT_VERSION}")
    if table["version"] != FORMAT_VERSION:
        raise TableError(f"table {path} is format {table['version']}, not {FORMAT_VERSION}")
    for keyword in ("corner", "codes", "cursors", "threshold_step_uv", "threshold_zero_uv", "trim_step_uv",
                    "sigma_uv", "crosstalk_uv"):
        table[keyword] = take(keyword, 1)[0]
    if table["codes"] != STROBE_CODES:
        raise TableError(f"table {path} has {table['codes']} codes, not {STROBE_CODES}")
    table["offset_uv"] = take("offset_uv", COMPARATORS)
    table["delay_ps"] = take("delay_ps", STROBE_CODES)
    table["ring_period_ps"] = take("ring_period_ps", 1)[0]
    if table["ring_period_ps"] <= 0:
        raise TableError(f"table {path} has a ring period of {table['ring_period_ps']} ps")
    table["cursor"] = []
    for k in range(table["cursors"]):
        row = take("cursor", STROBE_CODES + 1)
        if row[0] != k:
            raise TableError(f"table {path}: cursor {row[0]} where cursor {k} belongs")
        table["cursor"].append(row[1:])

    # Read the falling response, which old tables leave out as the negative of the rising one
    if rows and rows[0][0] == "fall":
        table["fall"] = []
        for k in range(table["cursors"]):
            row = take("fall", STROBE_CODES + 1)
            if row[0] != k:
                raise TableError(f"table {path}: fall {row[0]} where fall {k} belongs")
            table["fall"].append(row[1:])
    else:
        table["fall"] = [[-value for value in row] for row in table["cursor"]]
    if rows != [["end"]]:
        raise TableError(f"table {path} does not close with end after its cursors")
    return table
