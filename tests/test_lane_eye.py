"""Tests of the eye folded from the lane's comparator input"""

import numpy as np
import pytest

from model.lane_eye import bit_starts, eye_width, folded_margin, folded_peak
from model.measure import MeasurementError
from model.prbs import prbs7

UI = 800e-12
STEP = 1e-12
LATENCY = 100e-12
RAMP = 50e-12
FLAT = 300e-12
PEAK = 0.09


def trapezoid(t):
    rise = np.clip((t - LATENCY) / RAMP, 0, 1)
    fall = np.clip((LATENCY + 2 * RAMP + FLAT - t) / RAMP, 0, 1)
    return PEAK * np.minimum(rise, fall)


def lane_trace(bits, response, start=1e-9):
    launches = start + np.arange(bits.size) * UI
    time = np.arange(0.0, launches[-1] + 4 * UI, STEP)
    signs = np.diff(bits.astype(int), prepend=bits[0])
    difference = np.zeros_like(time)
    for launch, sign in zip(launches, signs):
        if sign:
            difference += sign * response(time - launch)
    return time, difference, launches


def width_of(bits, response, threshold):
    time, difference, launches = lane_trace(bits, response)
    offsets, margin = folded_margin(time, difference, launches, bits, threshold, 2 * UI, STEP)
    return eye_width(offsets, margin)


# Trapezoid lobe with no ISI: width is FLAT + 2 RAMP (1 - threshold / PEAK)
def test_trapezoid_eye_matches_hand_value():
    bits = prbs7(60)
    width, centre = width_of(bits, trapezoid, 0.04)
    assert width == pytest.approx(355.6e-12, abs=2e-12)
    assert centre == pytest.approx(LATENCY + RAMP + FLAT / 2, abs=2e-12)


def test_doubled_threshold_narrows_the_eye():
    bits = prbs7(60)
    width, _ = width_of(bits, trapezoid, 0.08)
    assert width == pytest.approx(311.1e-12, abs=2e-12)


def test_lobe_of_the_wrong_sign_gives_no_eye():
    bits = prbs7(60)
    width, _ = width_of(bits, lambda t: -trapezoid(t), 0.04)
    assert width == 0.0


# A 50 mV tail one UI later, from 100 to 200 ps, closes the quiet UIs there, so the eye starts at 200 ps
def test_tail_into_the_next_ui_cuts_the_early_edge():
    def with_tail(t):
        tail = np.where((t >= UI + 100e-12) & (t < UI + 200e-12), 0.05, 0.0)
        return trapezoid(t) + tail
    bits = prbs7(60)
    width, _ = width_of(bits, with_tail, 0.04)
    assert width == pytest.approx(477.8e-12 - 200e-12, abs=3e-12)


# Longest run wins whichever comes first
def test_longest_open_run_is_picked_in_either_order():
    offsets = np.arange(10.0)
    short_first = np.array([-1, 1, 1, -1, 1, 1, 1, 1, -1, -1], dtype=float)
    long_first = short_first[::-1].copy()
    assert eye_width(offsets, short_first)[0] == pytest.approx(4.0)
    assert eye_width(offsets, long_first)[0] == pytest.approx(4.0)


def test_garbled_inputs_fail():
    bits = prbs7(60)
    time, difference, launches = lane_trace(bits, trapezoid)
    with pytest.raises(MeasurementError):
        folded_margin(time, difference[:-5], launches, bits, 0.04, UI, STEP)
    with pytest.raises(MeasurementError):
        folded_margin(time, difference, launches[:-1], bits, 0.04, UI, STEP)
    garbled = difference.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        folded_margin(time, garbled, launches, bits, 0.04, UI, STEP)
    with pytest.raises(MeasurementError):
        folded_margin(time, difference, launches + 10 * UI, bits, 0.04, UI, STEP)


# Lobe peak with its own sign, whatever the transition's direction
def test_folded_peak_is_the_flat_top():
    bits = prbs7(60)
    time, difference, launches = lane_trace(bits, trapezoid)
    assert folded_peak(time, difference, launches, bits, 2 * UI, STEP) == pytest.approx(PEAK, rel=1e-3)
    time, difference, launches = lane_trace(bits, lambda t: 0.5 * trapezoid(t))
    assert folded_peak(time, difference, launches, bits, 2 * UI, STEP) == pytest.approx(PEAK / 2, rel=1e-3)


def test_folded_peak_needs_a_transition():
    bits = np.ones(60, dtype=np.uint8)
    time = np.arange(0.0, 60e-9, STEP)
    with pytest.raises(MeasurementError):
        folded_peak(time, np.zeros_like(time), 1e-9 + np.arange(60) * UI, bits, UI, STEP)


# Bit starts at the serialiser output, 5 UI and 123 ps late
def serialiser_output(bits, delay):
    time = np.arange(0.0, (bits.size + 8) * UI, 5 * STEP)
    index = np.floor((time - delay) / UI).astype(int)
    level = np.where((index >= 0) & (index < bits.size), bits[np.clip(index, 0, bits.size - 1)], 0)
    return time, 1.2 * level


def test_bit_starts_find_phase_and_latency():
    bits = prbs7(80)
    delay = 5 * UI + 123e-12
    time, dout = serialiser_output(bits, delay)
    starts = bit_starts(time, dout, 0.6, bits, UI, 10 * UI, 70 * UI)
    assert starts[0] == pytest.approx(delay, abs=3e-12)
    assert starts[10] - starts[0] == pytest.approx(10 * UI)


def test_bit_starts_fail_on_a_wrong_bit():
    bits = prbs7(80)
    time, dout = serialiser_output(bits, 2 * UI)
    other = bits.copy()
    other[30] ^= 1
    with pytest.raises(MeasurementError):
        bit_starts(time, dout, 0.6, other, UI, 10 * UI, 70 * UI)
    with pytest.raises(MeasurementError):
        bit_starts(time, np.zeros_like(dout), 0.6, bits, UI, 10 * UI, 70 * UI)
