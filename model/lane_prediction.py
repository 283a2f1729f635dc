"""The model's comparator input under the lane's own stimulus"""

import numpy as np

from model.eye import terminal_sum
from model.figures import edge_currents
from model.measure import MeasurementError

EDGES = ("rise", "fall")


def transition_responses(figures, transimpedances):
    """h_rise(t) and h_fall(t) of one coil, in V on an axis in s from the pulse generator's input edge.

    Each is the current at both coil terminals through the transimpedance from that terminal. The aperture is
    left out, because the lane's eye is folded from its comparator input itself.
    """
    responses = {}
    for edge in EDGES:
        t, v = terminal_sum(figures["time_ps"], edge_currents(figures, edge), figures["frequency_hz"],
                            transimpedances)
        responses[edge] = v * 1e-3
    return t * 1e-12, responses


def superposed_input(time, launches, directions, response_time, responses):
    """v(t) = sum over k of h_(d_k)(t - t_k), with h zero outside its record."""
    time = np.asarray(time, dtype=float)
    launches = np.asarray(launches, dtype=float)
    directions = np.asarray(directions)
    response_time = np.asarray(response_time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasurementError("time axis is empty or holds a non-finite value")
    if launches.shape != directions.shape or launches.ndim != 1:
        raise MeasurementError(f"{launches.size} launch times for {directions.size} directions")
    if not np.all(np.abs(directions) == 1):
        raise MeasurementError("transition directions must be +1 or -1")
    if set(responses) != set(EDGES):
        raise MeasurementError("responses need exactly a rise and a fall")
    for edge in EDGES:
        if np.shape(responses[edge]) != response_time.shape or response_time.size < 2:
            raise MeasurementError(f"{edge} response and its time axis differ in length")
    v = np.zeros_like(time)
    for launch, direction in zip(launches, directions):
        v += np.interp(time - launch, response_time, responses["rise" if direction > 0 else "fall"],
                       left=0.0, right=0.0)
    return v


def predicted_input(time, figures, victim, aggressors):
    """Comparator input of the victim's transitions and of each aggressor coil's, in figure order.

    victim and each aggressor are (launch times, directions) at their pulse generators' inputs.
    """
    if len(aggressors) != len(figures["aggressor_ohm"]):
        raise MeasurementError(f"{len(aggressors)} aggressor streams for {len(figures['aggressor_ohm'])} coils")

    # Add the victim's own transitions
    response_time, responses = transition_responses(figures, figures["victim_ohm"])
    v = superposed_input(time, *victim, response_time, responses)

    # Add each aggressor at its own phase
    for (launches, directions), coil in zip(aggressors, figures["aggressor_ohm"]):
        response_time, responses = transition_responses(figures, coil)
        v += superposed_input(time, launches, directions, response_time, responses)
    return v
