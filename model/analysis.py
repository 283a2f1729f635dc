"""Lane eye, window and width code from block figures"""

import numpy as np

from model.eye import (HALF, OFFSET_STEP_PS, POLARITY, SUPPLY_NOISE_MV, aperture_average, ber, centre, crosstalk,
                       cursors, floor_code, levels, noiseless_eye, signal, supply_shift, supply_window, tau,
                       terminal_sum, threshold, trained_threshold, width, window)
from model.figures import at_width, edge_currents


def _responses(figures, transimpedances):
    """Received pulse of a rising and of a falling transition of one coil."""
    pulses = {}
    for edge in ("rise", "fall"):
        t_v, pulses[edge] = terminal_sum(figures["time_ps"], edge_currents(figures, edge), figures["frequency_hz"],
                                         transimpedances)
    return t_v, pulses


def analyse(figures, threshold_mv=None):
    """Noiseless eye and 1e-12 window of validated figures, at a threshold or at the trained one."""
    ui = figures["ui_ps"]
    a = figures["aperture_ps"]
    offset = np.arange(0.0, ui, OFFSET_STEP_PS)

    # Sample each half's cursors
    t_v, pulses = _responses(figures, figures["victim_ohm"])
    averaged = {edge: aperture_average(t_v, v, a) for edge, v in pulses.items()}
    skew = figures["strobe_code0_ps"] - figures["strobe_code0_ps"][0]
    halves = []
    for half in (0, 1):
        halves.append([cursors(t_v, averaged[edge], ui, offset + skew[half])[0] for edge in ("rise", "fall")])

    # Take the worst comparator
    L = np.full(offset.size, np.inf)
    Q = np.full(offset.size, -np.inf)
    for comparator, polarity in enumerate(POLARITY):
        h_rise, h_fall = halves[HALF[comparator]]
        lobe, quiet = levels(h_rise, h_fall, polarity)
        L = np.minimum(L, lobe + figures["offset_mv"][comparator])
        Q = np.maximum(Q, quiet + figures["offset_mv"][comparator])

    # Add both aggressors
    C = 0.0
    worst = {}
    for coil in figures["aggressor_ohm"]:
        if id(coil) not in worst:
            t_g, aggressor = _responses(figures, coil)
            g = [cursors(t_g, aperture_average(t_g, aggressor[edge], a), ui, offset)[0] for edge in ("rise", "fall")]
            worst[id(coil)] = crosstalk(*g)
        C += worst[id(coil)]

    # Judge the eye at the threshold
    step, zero = figures["threshold_step_mv"], figures["threshold_zero_mv"]
    N, tau_j = figures["sigma_mv"], figures["tau_j_ps"]
    code = None
    if threshold_mv is None:
        code = trained_threshold(offset, L, Q, C, step, zero, ui)
        threshold_mv = threshold(code, step, zero)
    S = signal(L, Q, threshold_mv)
    eye = noiseless_eye(offset, S, C, ui)
    span = window(offset, S, C, N, tau_j, ui)

    # Take the strobe's supply movement off the window
    sensitivity = figures.get("clock_path_ps_per_10mv")
    t_s = None if sensitivity is None else supply_shift(sensitivity)
    if t_s is not None:
        span = supply_window(span, t_s)
    delay = figures["strobe_delay_ps"]
    reach = delay[-1] - delay[0]
    code_offset = np.mod(figures["strobe_code0_ps"][0] + delay, ui)
    return {
        "corner": figures["corner"],
        "threshold_mv": float(threshold_mv),
        "threshold_code": code,
        "threshold_floor_code": floor_code(step, zero),
        "ui_codes": int(round(ui * (delay.size - 1) / reach)) if reach > 0 else None,
        "eye_ps": width(eye),
        "eye_span_ps": eye,
        "eye_centre_ps": centre(eye, ui),
        "window_ps": width(span),
        "window_ui": width(span) / ui,
        "window_span_ps": span,
        "window_codes": _codes_inside(code_offset, span, ui),
        "crosstalk_mv": C,
        "sigma_mv": N,
        "tau_j_ps": tau_j,
        "supply_shift_ps": t_s,
        "peak_mv": float(min(pulses["rise"].max(), -pulses["fall"].min())),
        "tx_pulse_peak_mv": figures["tx_pulse_peak_mv"],
        "offset_ps": offset,
        "signal_mv": S,
        "ber": ber(tau(offset, eye, ui), S, C, N, tau_j),
        "time_ps": t_v,
        "response_mv": averaged["rise"],
    }


def _codes_inside(code_offset, span, ui):
    if span is None:
        return []
    inside = np.mod(code_offset - span[0], ui) <= span[1] - span[0]
    return [int(code) for code in np.nonzero(inside)[0]]


def best_width(figures, threshold_mv=None):
    """Width code with the widest window among the figures' widths, and its analysis."""
    results = {code: analyse(at_width(figures, code), threshold_mv) for code in sorted(figures["widths"])}
    if not results:
        results = {None if figures["width"] is None else int(figures["width"]): analyse(figures, threshold_mv)}
    code = max(results, key=lambda key: (results[key]["window_ps"], -(key or 0)))
    return code, results


def summary(result):
    """Lines that state the window with the noise and jitter it assumes."""
    threshold = f"{result['threshold_mv']:.1f} mV"
    if result["threshold_code"] is not None:
        threshold += f" (trained, code {result['threshold_code']})"
    supply = "strobe movement with the supply: not in these figures (no clock_path_ps_per_10mv)"
    if result["supply_shift_ps"] is not None:
        supply = (f"strobe movement with {SUPPLY_NOISE_MV:g} mV of vdd_rx noise: {result['supply_shift_ps']:.1f} ps, "
                  "taken off the window")
    lines = [
        f"corner: {result['corner']}",
        f"window at BER 1e-12: {result['window_ui']:.3f} UI ({result['window_ps']:.0f} ps)",
        f"noiseless eye: {result['eye_ps']:.0f} ps",
        f"threshold: {threshold}",
        f"assumed noise N: {result['sigma_mv']:.2f} mV rms (termination and comparator)",
        f"assumed jitter tau_j: {result['tau_j_ps']:.2f} ps rms (both transmitters and the receive clock path)",
        f"worst crosstalk C of both aggressors: {result['crosstalk_mv']:.2f} mV",
        supply,
        f"received main lobe, smaller polarity: {result['peak_mv']:.1f} mV",
    ]
    if result["tx_pulse_peak_mv"] is not None:
        lines.append(f"transistor main lobe, for reference: {result['tx_pulse_peak_mv']:.1f} mV")
    return lines
