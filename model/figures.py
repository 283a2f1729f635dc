"""Block figures for the lane model"""

import copy
import json
import math

import numpy as np

STROBE_CODES = 64
COMPARATORS = 4
UNIFORM_TOLERANCE = 0.01
# Current into the coil at each terminal: a rising transition drives tx_p positive and tx_n negative.
TERMINALS = {"tx_p": +1, "tx_n": -1}
# Refuse a coil current that is not back within this share of its peak by the end of its record.
SETTLED_SHARE = 0.05
# Jitter stages on the transmitting die, the rest being on the receiving die
TRANSMIT_JITTER = ("transmit_data", "transmit_clock")


class FigureError(ValueError):
    pass


def _lookup(raw, key, name):
    value = raw
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise FigureError(f"block figure {name} is missing")
        value = value[part]
    return value


def _number(raw, key, name=None, positive=False, optional=False):
    name = name or key
    try:
        value = _lookup(raw, key, name)
    except FigureError:
        if optional:
            return None
        raise
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"block figure {name} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise FigureError(f"block figure {name} must be above zero ({value:g})")
    return float(value)


def _array(value, name, columns=None, length=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise FigureError(f"block figure {name} is not an array of numbers") from None
    shape = (length or array.shape[0] if array.ndim else 0,) + ((columns,) if columns else ())
    if array.shape != shape or array.shape[0] < 2:
        wanted = f"{length or 'at least 2'} values" + (f" of {columns}" if columns else "")
        raise FigureError(f"block figure {name} has shape {array.shape}, {wanted} needed")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"block figure {name} holds a value that is not a finite number")
    return array


def _time(raw, key, name):
    time = _array(_lookup(raw, key, name), name)
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > UNIFORM_TOLERANCE * steps.mean():
        raise FigureError(f"block figure {name} is not a uniform rising time axis")
    return time


def _current(raw, prefix, time):
    """Current into the coil at each terminal, for a rising and a falling transition."""
    name = f"{prefix}coil_current_ma"
    table = _lookup(raw, "coil_current_ma", name)
    if isinstance(table, dict) and ("rise" in table or "fall" in table):
        raise FigureError(f"block figure {name} holds the current at one coil terminal; the model needs "
                          f"{name}.tx_p and {name}.tx_n from a model bench run that records both")
    current = {}
    for terminal, sign in TERMINALS.items():
        current[terminal] = {}
        for edge in ("rise", "fall"):
            key = f"{terminal}.{edge}"
            values = _array(_lookup(table, key, f"{name}.{key}"), f"{name}.{key}", length=time.size)
            swing = values - values[0]
            peak = swing[np.argmax(np.abs(swing))]
            if peak == 0:
                raise FigureError(f"block figure {name}.{key} holds no pulse")
            if abs(swing[-1]) > SETTLED_SHARE * abs(peak):
                raise FigureError(f"block figure {name}.{key} has not returned to its start value by the end "
                                  "of its record")
            if (sign * peak > 0) != (edge == "rise"):
                raise FigureError(f"block figure {name}.{key} runs the wrong way for a {edge} at {terminal} "
                                  "(rise and fall or the terminals swapped?)")
            current[terminal][edge] = values
    return current


def _transimpedance(value, name, frequency):
    """Transimpedance from each terminal of one coil to the comparator input, with that coil's bridge removed."""
    if not isinstance(value, dict):
        raise FigureError(f"block figure {name} holds no transimpedance for each coil terminal; the model needs "
                          f"{name}.tx_p and {name}.tx_n from a model bench run that measures both")
    result = {}
    for terminal in TERMINALS:
        key = f"{name}.{terminal}"
        pair = _array(_lookup(value, terminal, key), key, columns=2, length=frequency.size)
        result[terminal] = pair[:, 0] + 1j * pair[:, 1]
    return result


def _aggressors(raw, frequency):
    """One aggressor coil's transimpedances, used for both neighbours, or a list of two coils."""
    name = "transimpedance_ohm.aggressor"
    value = _lookup(raw, name, name)
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        return [_transimpedance(value, name, frequency)] * 2
    if len(value) != 2:
        raise FigureError(f"block figure {name} holds {len(value)} coils, not one or two")
    return [_transimpedance(entry, f"{name}[{index}]", frequency) for index, entry in enumerate(value)]


def read_raw(source):
    """The raw figures of a JSON file, or the dict itself."""
    if isinstance(source, dict):
        return source
    try:
        with open(source) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise FigureError(f"block figures {source} cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise FigureError(f"block figures {source} are not valid JSON: {error}") from None
    if not isinstance(raw, dict):
        raise FigureError(f"block figures {source} do not hold a JSON object")
    return raw


def load_figures(source):
    """Validated block figures from a dict or a JSON file; every error names the figure.

    time_ps counts from the nominal start of the bit whose transition the coil current carries, the
    same origin as strobe_code0_ps. coil_current_ma holds the current into the coil at tx_p and at tx_n,
    and each transimpedance one entry for each of those terminals. strobe_code0_ps may be a list of the
    even and the odd half's times, and transimpedance_ohm.aggressor a list of two coils where the
    neighbours differ.
    """
    raw = read_raw(source)

    # Read the pulse and channel
    time = _time(raw, "time_ps", "time_ps")
    frequency = _array(_lookup(raw, "frequency_hz", "frequency_hz"), "frequency_hz")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FigureError("block figure frequency_hz is not a positive rising axis")
    victim = "transimpedance_ohm.victim"
    figures = {
        "corner": str(raw.get("corner", "other")),
        "ui_ps": _number(raw, "ui_ps", positive=True),
        "strength": _number(raw, "strength", optional=True),
        "width": _number(raw, "width", optional=True),
        "time_ps": time,
        "coil_current_ma": _current(raw, "", time),
        "frequency_hz": frequency,
        "victim_ohm": _transimpedance(_lookup(raw, victim, victim), victim, frequency),
        "aggressor_ohm": _aggressors(raw, frequency),
    }

    # Read the strobe timing
    figures["strobe_delay_ps"] = _array(_lookup(raw, "strobe_delay_ps", "strobe_delay_ps"),
                                        "strobe_delay_ps", length=STROBE_CODES)
    code0 = _lookup(raw, "strobe_code0_ps", "strobe_code0_ps")
    if isinstance(code0, list):
        figures["strobe_code0_ps"] = _array(code0, "strobe_code0_ps", length=2)
    else:
        figures["strobe_code0_ps"] = np.full(2, _number(raw, "strobe_code0_ps"))

    # Read the comparator and noise
    figures["aperture_ps"] = _number(raw, "comparator.aperture_ps")
    if figures["aperture_ps"] < 0:
        raise FigureError("block figure comparator.aperture_ps is negative")
    figures["threshold_step_mv"] = _number(raw, "comparator.threshold_step_mv", positive=True)
    figures["threshold_zero_mv"] = _number(raw, "comparator.threshold_zero_mv")
    figures["trim_step_mv"] = _number(raw, "comparator.trim_step_mv", positive=True)
    offsets = raw["comparator"].get("offset_mv", [0.0] * COMPARATORS)
    figures["offset_mv"] = _array(offsets, "comparator.offset_mv", length=COMPARATORS)
    figures["sigma_mv"] = _number(raw, "noise.sigma_mv", positive=True)
    figures["tau_j_ps"] = _number(raw, "noise.tau_j_ps", positive=True)
    stages = raw["noise"].get("jitter_ps")
    if stages is not None:
        if not isinstance(stages, dict) or not stages:
            raise FigureError("block figure noise.jitter_ps is not a table of stages")
        figures["jitter_ps"] = {name: _number(stages, name, positive=True) for name in stages}
    else:
        figures["jitter_ps"] = None

    # Read the optional figures
    figures["tx_pulse_peak_mv"] = _number(raw, "tx_pulse_peak_mv", optional=True)
    figures["k"] = _number(raw, "coupling.k", positive=True, optional=True)
    figures["k_misaligned"] = _number(raw, "coupling.k_misaligned", positive=True, optional=True)
    figures["ring_period_ps"] = _number(raw, "ring_period_ps", positive=True, optional=True)
    figures["clock_path_ps_per_10mv"] = _number(raw, "clock_path_ps_per_10mv", optional=True)
    widths = raw.get("widths", {})
    if not isinstance(widths, dict):
        raise FigureError("block figure widths is not a table of width codes")
    figures["widths"] = {}
    for code, entry in widths.items():
        prefix = f"widths.{code}."
        if not isinstance(entry, dict) or not str(code).isdigit():
            raise FigureError(f"block figure widths.{code} is not a width code's figures")
        entry_time = _time(entry, "time_ps", prefix + "time_ps") if "time_ps" in entry else time
        figures["widths"][int(code)] = {"time_ps": entry_time,
                                        "coil_current_ma": _current(entry, prefix, entry_time)}
    return figures


def at_width(figures, code):
    """Figures with the coil current of another width code."""
    if code not in figures["widths"]:
        raise FigureError(f"block figure widths.{code} is missing")
    result = copy.deepcopy(figures)
    result.update(copy.deepcopy(figures["widths"][code]))
    result["width"] = float(code)
    return result


def crossed_figures(transmitter, receiver):
    """A transmitting die at one corner with a receiving die at another.

    The coil current comes from the transmitter's corner and everything on the receiving die from the
    receiver's. The strobe timing stays the receiver's, which moves the eye along the strobe codes but
    not its width.
    """
    result = copy.deepcopy(receiver)
    for key in ("time_ps", "coil_current_ma", "strength", "width", "widths"):
        result[key] = copy.deepcopy(transmitter[key])
    result["corner"] = f"{transmitter['corner']} transmitter, {receiver['corner']} receiver"
    result["tx_pulse_peak_mv"] = None

    # Take each die's own stages into tau_j
    if transmitter["jitter_ps"] is None or receiver["jitter_ps"] is None:
        raise FigureError("crossed dies need each die's stage jitter (noise.jitter_ps) to share out tau_j")
    stages = dict(receiver["jitter_ps"])
    for name in TRANSMIT_JITTER:
        if name not in transmitter["jitter_ps"] or name not in stages:
            raise FigureError(f"block figure noise.jitter_ps has no {name} stage")
        stages[name] = transmitter["jitter_ps"][name]
    result["jitter_ps"] = stages
    result["tau_j_ps"] = float(np.sqrt(sum(value ** 2 for value in stages.values())))
    return result


def edge_currents(figures, edge):
    """Current into the coil at each terminal for one transition, rise or fall."""
    return {terminal: figures["coil_current_ma"][terminal][edge] for terminal in TERMINALS}


def trim_effect(code, step):
    """Input-referred shift of a 5-bit sign-magnitude trim code, in mV; the sign bit subtracts."""
    return (-1 if code & 0x10 else 1) * (code & 0xF) * step


def with_trims(figures, trims):
    """Figures with each comparator's trained trim added to its offset, as the comparator sees its input.

    Calibration runs at threshold code 0, so where the zero-code threshold exceeds half a trim step the
    trims take part of it back, and the threshold that a comparator meets is no longer zero + code * step.
    """
    if len(trims) != COMPARATORS:
        raise FigureError(f"{len(trims)} trim codes for {COMPARATORS} comparators")
    result = copy.deepcopy(figures)
    result["offset_mv"] = figures["offset_mv"] + np.array([trim_effect(int(code), figures["trim_step_mv"])
                                                           for code in trims])
    return result


def misaligned_figures(figures):
    """Figures with the victim transimpedances scaled by k_misaligned / k."""
    for key in ("k", "k_misaligned"):
        if figures[key] is None:
            raise FigureError(f"block figure coupling.{key} is missing")
    result = copy.deepcopy(figures)
    result["victim_ohm"] = {terminal: z * figures["k_misaligned"] / figures["k"]
                            for terminal, z in figures["victim_ohm"].items()}
    result["corner"] = f"{figures['corner']}, misaligned"
    return result


def misaligned_coupling(offset_um=30.0):
    """Main coupling k with the coils aligned and with a lateral offset, from the channel's Neumann sum."""
    from channel import coils

    space = coils.solve_space()
    height = coils.coupling_height(space)
    return (coils.neumann_coupling(space, dz=height),
            coils.neumann_coupling(space, dx=offset_um * 1e-6, dz=height))
