"""Tests of the model's comparator input under the lane's own stimulus"""

import importlib.util
import os

import numpy as np
import pytest

from model.figures import load_figures
from model.lane_eye import eye_width, folded_margin, input_edges
from model.lane_prediction import predicted_input, superposed_input
from model.measure import MeasurementError
from model.prbs import prbs7

UI = 800e-12
STEP = 1e-12
START = 1e-9
THRESHOLD = 0.04

# Victim lobe: 90 mV trapezoid, 100 ps latency, 50 ps ramps, 300 ps flat top
LATENCY = 100e-12
RAMP = 50e-12
FLAT = 300e-12
PEAK = 0.09

# Aggressor lobe: 20 mV from 150 to 250 ps after its own launch
AGGRESSOR = 0.02
AGGRESSOR_FROM = 150e-12
AGGRESSOR_TO = 250e-12

RESPONSE_TIME = np.arange(-UI, 4 * UI, STEP)


def trapezoid(t):
    rise = np.clip((t - LATENCY) / RAMP, 0, 1)
    fall = np.clip((LATENCY + 2 * RAMP + FLAT - t) / RAMP, 0, 1)
    return PEAK * np.minimum(rise, fall)


def rectangle(t, height=AGGRESSOR):
    return np.where((t >= AGGRESSOR_FROM) & (t < AGGRESSOR_TO), height, 0.0)


def transitions(bits, starts):
    moving = np.nonzero(np.diff(bits.astype(int)))[0] + 1
    return starts[moving], np.diff(bits.astype(int))[moving - 1]


def responses(shape, sign=1):
    lobe = shape(RESPONSE_TIME)
    return {"rise": sign * lobe, "fall": -sign * lobe}


def folded_eye(phase, aggressor=responses(rectangle), victim=responses(trapezoid)):
    """Eye of a PRBS7 victim with one aggressor that sends the same bits, launched phase later."""
    bits = prbs7(80)
    starts = START + np.arange(bits.size) * UI
    time = np.arange(0.0, starts[-1] + 3 * UI, STEP)
    v = superposed_input(time, *transitions(bits, starts), RESPONSE_TIME, victim)
    v += superposed_input(time, *transitions(bits, starts + phase), RESPONSE_TIME, aggressor)
    offsets, margin = folded_margin(time, v, starts[:-3], bits[:-3], THRESHOLD, 2 * UI, STEP)
    return eye_width(offsets, margin)


# Alone, the trapezoid's eye at 40 mV runs from 122.2 to 477.8 ps
def test_victim_alone_gives_the_trapezoid_eye():
    print("victim alone")
    width, _ = folded_eye(0.0, aggressor=responses(lambda t: 0 * t))
    assert width == pytest.approx(355.6e-12, abs=2e-12)


# Launched 300 ps late, the aggressor adds 20 mV to the victim's lobe from 450 to 550 ps, so the falling ramp
# crosses 40 mV at 500 - 50 * 20 / 90 = 488.9 ps and the eye is 488.9 - 122.2 = 366.7 ps.
def test_aggressor_at_its_phase_widens_the_late_edge():
    print("aggressor of the same bits, 300 ps late")
    width, centre = folded_eye(300e-12)
    assert width == pytest.approx(366.7e-12, abs=2e-12)
    assert centre == pytest.approx(305.6e-12, abs=2e-12)


# Of the opposite sign it closes the edge to 500 - 50 * 60 / 90 = 466.7 ps
def test_aggressor_of_the_opposite_sign_narrows_the_eye():
    print("aggressor of the opposite sign")
    width, _ = folded_eye(300e-12, aggressor=responses(rectangle, sign=-1))
    assert width == pytest.approx(344.4e-12, abs=2e-12)


# Twice the height lifts the lobe to the threshold over the whole ramp, so the edge moves to 500 ps
def test_doubled_aggressor_moves_the_edge_further():
    print("aggressor of twice the height")
    width, _ = folded_eye(300e-12, aggressor=responses(lambda t: rectangle(t, 2 * AGGRESSOR)))
    assert width == pytest.approx(377.8e-12, abs=2e-12)


# At no phase the aggressor sits on the flat top and leaves the eye alone
def test_aggressor_phase_is_kept():
    print("aggressor without its phase")
    width, _ = folded_eye(0.0)
    assert width == pytest.approx(355.6e-12, abs=2e-12)


# Rise and fall swapped put the lobe on the wrong side of the threshold
def test_swapped_victim_edges_close_the_eye():
    print("victim with rise and fall swapped")
    width, _ = folded_eye(300e-12, victim=responses(trapezoid, sign=-1))
    assert width == 0.0


# A pulse from 0 to 1 V rising from 2 to 3 and falling from 6 to 7 crosses 0.25 V at 2.25 and 6.75
def test_input_edges_are_interpolated_with_their_direction():
    time = np.arange(0.0, 10.5, 0.5)
    trace = np.interp(time, [0, 2, 3, 6, 7, 10], [0, 0, 1, 1, 0, 0])
    launches, directions = input_edges(time, trace, 0.25)
    assert launches.tolist() == pytest.approx([2.25, 6.75])
    assert directions.tolist() == [1, -1]


def test_garbled_input_traces_fail():
    time = np.arange(0.0, 10.5, 0.5)
    trace = np.interp(time, [0, 2, 3, 6, 7, 10], [0, 0, 1, 1, 0, 0])
    with pytest.raises(MeasurementError):
        input_edges(time, trace[:-1], 0.5)
    with pytest.raises(MeasurementError):
        input_edges(time, np.where(time == 4.0, np.nan, trace), 0.5)
    with pytest.raises(MeasurementError):
        input_edges(time, np.zeros_like(time), 0.5)


def test_garbled_responses_fail():
    time = np.arange(0.0, 4e-9, STEP)
    good = responses(trapezoid)
    with pytest.raises(MeasurementError):
        superposed_input(time, [1e-9], [1], RESPONSE_TIME, {"rise": good["rise"]})
    with pytest.raises(MeasurementError):
        superposed_input(time, [1e-9], [1], RESPONSE_TIME[:-1], good)
    with pytest.raises(MeasurementError):
        superposed_input(time, [1e-9], [2], RESPONSE_TIME, good)
    with pytest.raises(MeasurementError):
        superposed_input(time, [1e-9, 2e-9], [1], RESPONSE_TIME, good)


# Block figures: a 400 ps ramp of 0.025 mA/ps through a 2.4 nH first difference gives a 60 mV lobe from 100 to
# 500 ps, and through -0.02 nH a -0.5 mV lobe.
TIME_PS = np.arange(0.0, 3000.0, 1.0)
FREQUENCY = np.linspace(25e6, 500e9, 20000)
LOBE = [(0, 0), (100, 0), (500, 10), (600, 0), (3000, 0)]


def difference(m_nh):
    z = m_nh * 1e-9 * (1 - np.exp(-2j * np.pi * FREQUENCY * STEP)) / STEP
    return np.column_stack((z.real, z.imag)).tolist()


def coil(m_nh):
    """Two thirds of the mutual inductance from tx_p and a third from tx_n, for a current in at tx_p and out at tx_n."""
    return {"tx_p": difference(2 * m_nh / 3), "tx_n": difference(-m_nh / 3)}


def figures(aggressors=1):
    current = np.interp(TIME_PS, *zip(*LOBE))
    return load_figures({
        "corner": "typical", "ui_ps": 800.0, "time_ps": TIME_PS.tolist(),
        "coil_current_ma": {"tx_p": {"rise": current.tolist(), "fall": (-current).tolist()},
                            "tx_n": {"rise": (-current).tolist(), "fall": current.tolist()}},
        "frequency_hz": FREQUENCY.tolist(),
        "transimpedance_ohm": {"victim": coil(2.4),
                               "aggressor": coil(-0.02) if aggressors == 1 else [coil(-0.02), coil(-0.04)]},
        "strobe_delay_ps": (20.0 * np.arange(64)).tolist(), "strobe_code0_ps": 50.0,
        "comparator": {"aperture_ps": 0.0, "threshold_step_mv": 4.4, "threshold_zero_mv": 0.0, "trim_step_mv": 2.0},
        "noise": {"sigma_mv": 1.0, "tau_j_ps": 5.0}})


def test_figures_give_volts_at_the_launch_time():
    print("victim rise at 5 ns, first aggressor rise at 7 ns, second aggressor fall at 9 ns")
    time = np.arange(0.0, 12e-9, STEP)
    victim = (np.array([5e-9]), np.array([1]))
    aggressors = [(np.array([7e-9]), np.array([1])), (np.array([9e-9]), np.array([-1]))]
    v = predicted_input(time, figures(aggressors=2), victim, aggressors)
    assert np.interp(5.3e-9, time, v) == pytest.approx(0.060, rel=0.02)
    assert np.interp(5.05e-9, time, v) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(7.3e-9, time, v) == pytest.approx(-0.0005, rel=0.05)
    assert np.interp(9.3e-9, time, v) == pytest.approx(0.001, rel=0.05)


def test_aggressor_streams_must_match_the_coils():
    time = np.arange(0.0, 4e-9, STEP)
    victim = (np.array([1e-9]), np.array([1]))
    with pytest.raises(MeasurementError):
        predicted_input(time, figures(), victim, [victim])


# Lane bench: the aggressors' inputs must be in the run and match their own streams
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("lane", os.path.join(ROOT, "benches", "lane.py"))
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def digital(time, bits, first, level):
    index = np.floor((time - first) / UI).astype(int)
    return level * np.where((index >= 0) & (index < bits.size), bits[np.clip(index, 0, bits.size - 1)], 0)


def lane_waves(sent, seeds, stop):
    time = np.arange(0.0, stop, 5 * STEP)
    # The serialiser output is read against the transmitting die's own ground.
    ground = np.full(time.shape, 0.2)
    waves = {"time": time, "v(vss)": ground, "v(dout)": ground + digital(time, sent, 10 * UI + 37e-12, 1.2)}
    for index, seed in enumerate(seeds, start=1):
        waves[f"v(aggressor{index}_din)"] = digital(time, prbs7(sent.size, seed), lane.START + 5 * UI + 300e-12, 1.2)
    return waves


# The figures' 60 mV lobe is flat from 100 to 500 ps after each serialiser edge, and the aggressors add at most
# 1 mV to it, so at 40 mV the eye is 400 ps centred at 300 ps.
def test_lane_prediction_folds_from_the_serialiser_edges():
    print("lane bench prediction on digital inputs")
    sent = prbs7(140)
    stop = lane.SETTLE + 85 * UI + lane.LATENCY_MARGIN
    waves = lane_waves(sent, lane.AGGRESSOR_SEEDS, stop)
    offsets, margin = lane.model_folded_margin(waves, sent, figures(), THRESHOLD, 1.2, stop)
    width, centre = eye_width(offsets, margin)
    assert width == pytest.approx(400e-12, abs=3e-12)
    assert centre == pytest.approx(300e-12, abs=3e-12)


def test_lane_prediction_fails_without_an_aggressor_input():
    sent = prbs7(140)
    stop = lane.SETTLE + 85 * UI + lane.LATENCY_MARGIN
    waves = lane_waves(sent, lane.AGGRESSOR_SEEDS, stop)
    del waves["v(aggressor2_din)"]
    with pytest.raises(lane.LaneError):
        lane.model_folded_margin(waves, sent, figures(), THRESHOLD, 1.2, stop)


def test_lane_prediction_fails_on_an_aggressor_input_off_its_stream():
    sent = prbs7(140)
    stop = lane.SETTLE + 85 * UI + lane.LATENCY_MARGIN
    waves = lane_waves(sent, lane.AGGRESSOR_SEEDS, stop)
    inside = (waves["time"] > 60e-9) & (waves["time"] < 60e-9 + UI)
    waves["v(aggressor1_din)"][inside] = 1.2 - waves["v(aggressor1_din)"][inside]
    with pytest.raises(MeasurementError):
        lane.model_folded_margin(waves, sent, figures(), THRESHOLD, 1.2, stop)
