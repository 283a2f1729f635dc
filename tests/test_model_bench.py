"""Tests of the model bench's measurements"""

import importlib.util
import json
import os

import numpy as np
import pytest

from model.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
measure = bench.measure

STEP = 1e-12
UI = 800e-12


def square(time, period, delay, high=0.5, level=1.2, edge=40e-12):
    """Clock that starts low and rises at delay + n period, high for high * period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((high * period - phase) / edge + 1, 0, 1)
    return level * np.where(time < delay, 0.0, np.minimum(rising, falling))


# Strobe line
def test_paired_delay_reads_each_edge_apart():
    time = np.arange(0, 12e-9, STEP)
    clock = square(time, 1.6e-9, 0.4e-9)
    # The line delays rising edges by 1.30 ns and falling ones by 1.25 ns, so its high time is 50 ps shorter.
    line = square(time, 1.6e-9, 0.4e-9 + 1.30e-9, high=(0.8e-9 - 0.05e-9) / 1.6e-9)
    rise, fall = measure.paired_delay(time, clock, line, 0.6, (2, 3), (1, 2))
    assert rise == pytest.approx(1.30e-9, abs=1e-12)
    assert fall == pytest.approx(1.25e-9, abs=1e-12)


def test_paired_delay_fails_when_the_line_passes_too_few_edges():
    time = np.arange(0, 6e-9, STEP)
    clock = square(time, 1.6e-9, 0.4e-9)
    line = square(time, 1.6e-9, 0.4e-9 + 3.9e-9)
    with pytest.raises(MeasurementError):
        measure.paired_delay(time, clock, line, 0.6, (2, 3), (1, 2))


def test_strobe_run_ends_after_the_last_paired_edge_at_each_supply():
    decks = bench.decks
    assert decks.strobe_stop({"vdd_rx": 1.14}, 0) == pytest.approx(7.15e-9)
    assert decks.strobe_stop({"vdd_rx": 1.14}, 63) == pytest.approx(9.5e-9)
    assert decks.strobe_stop({"vdd_rx": 1.2}, 63) == pytest.approx(8.15e-9)
    assert decks.strobe_stop({"vdd_rx": 1.26}, 63) == pytest.approx(7.25e-9)
    # Last paired edge out of the line at codes 0, 31 and 63, from the transistor runs at slow, typical and fast
    measured = {1.14: (6.706e-9, 7.857e-9, 9.039e-9), 1.2: (6.235e-9, 6.954e-9, 7.694e-9),
                1.26: (5.929e-9, 6.374e-9, 6.833e-9)}
    for supply, edges in measured.items():
        for code, edge in zip((0, 31, 63), edges):
            assert 0.35e-9 <= decks.strobe_stop({"vdd_rx": supply}, code) - edge <= 0.6e-9, (supply, code)


def test_strobe_figures_take_the_worst_step_of_either_edge():
    rise = np.arange(64) * 40e-12
    fall = np.arange(64) * 38e-12
    rise[20:] += 15e-12
    fall[40:] += 22e-12
    step, reach, table = measure.strobe_figures(rise, fall)
    assert step == pytest.approx(60e-12)
    assert reach == pytest.approx(min(rise[-1], fall[-1]))
    assert table[0] == 0 and table[63] == pytest.approx(0.5 * (rise[63] + fall[63]))

    # the same steps with the edges swapped
    step, reach, _ = measure.strobe_figures(fall, rise)
    assert step == pytest.approx(60e-12)
    assert reach == pytest.approx(min(rise[-1], fall[-1]))


def test_a_backward_strobe_step_counts_by_its_size():
    rise = np.arange(64) * 40e-12
    rise[31:] -= 110e-12
    step, _, _ = measure.strobe_figures(rise, rise)
    assert step == pytest.approx(70e-12)


def test_strobe_figures_refuse_a_short_or_garbled_table():
    with pytest.raises(MeasurementError):
        measure.strobe_figures(np.arange(63), np.arange(64))
    broken = np.arange(64) * 40e-12
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        measure.strobe_figures(broken, np.arange(64) * 40e-12)


# Pulse
def pulse_waves(rise_at=1.5e-9, fall_at=5.5e-9, main=0.080, back=0.120):
    time = np.arange(0, 9.5e-9, STEP)
    din = square(time, 100e-9, rise_at, high=(fall_at - rise_at) / 100e-9)
    up = square(time, 100e-9, rise_at + 0.1e-9, high=0.4e-9 / 100e-9)
    dn = square(time, 100e-9, fall_at + 0.1e-9, high=0.4e-9 / 100e-9)
    difference = np.zeros_like(time)
    for start, sign in ((rise_at, +1), (fall_at, -1)):
        difference += sign * main * ((time > start + 0.15e-9) & (time < start + 0.5e-9))
        difference -= sign * back * ((time > start + 0.7e-9) & (time < start + 1.0e-9))
    # A kickback spike well before the first drive pulse must not count.
    difference += 0.3 * ((time > 0.5e-9) & (time < 0.52e-9))
    current = 0.02 * np.clip((time - rise_at) / 0.4e-9, 0, 1) * (time < rise_at + 0.6e-9)
    current -= 0.02 * np.clip((time - fall_at) / 0.4e-9, 0, 1) * (time < fall_at + 0.6e-9)
    return {"time": time, "v(din)": din, "v(up)": up, "v(dn)": dn, "v(rx_p)": 0.6 + difference / 2,
            "v(rx_n)": 0.6 - difference / 2, "i(vcoil)": current}


def test_pulse_figures_read_each_lobe_and_current():
    result = measure.pulse_figures(pulse_waves(main=0.080), 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    assert result["positive_mv"] == pytest.approx(80.0, abs=0.01)
    assert result["negative_mv"] == pytest.approx(80.0, abs=0.01)
    time = result["time_ps"]
    assert time[1] - time[0] == pytest.approx(2.0)
    # The record starts at the data edge's mid-point, 20 ps into its 40 ps ramp, so 200 ps later the current
    # has ramped for 220 ps of its 400 ps to 20 mA.
    assert np.interp(200.0, time, result["rise_ma"]) == pytest.approx(11.0, abs=0.05)
    assert np.interp(200.0, time, result["fall_ma"]) == pytest.approx(-11.0, abs=0.05)
    assert result["rise_ma"][-1] == pytest.approx(0.0, abs=1e-6)


def test_pulse_figures_keep_each_polarity_apart():
    waves = pulse_waves()
    time = waves["time"]
    # Lower the negative lobe alone to 50 mV, then the positive one alone.
    lower = (time > 5.5e-9 + 0.15e-9) & (time < 5.5e-9 + 0.5e-9)
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    difference[lower] = -0.050
    waves["v(rx_p)"], waves["v(rx_n)"] = 0.6 + difference / 2, 0.6 - difference / 2
    result = measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    assert (result["positive_mv"], result["negative_mv"]) == pytest.approx((80.0, 50.0), abs=0.01)

    waves = pulse_waves()
    upper = (time > 1.5e-9 + 0.15e-9) & (time < 1.5e-9 + 0.5e-9)
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    difference[upper] = 0.050
    waves["v(rx_p)"], waves["v(rx_n)"] = 0.6 + difference / 2, 0.6 - difference / 2
    result = measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    assert (result["positive_mv"], result["negative_mv"]) == pytest.approx((50.0, 80.0), abs=0.01)


def test_pulse_figures_fail_on_a_missing_trace_or_a_lost_edge():
    waves = pulse_waves()
    del waves["i(vcoil)"]
    with pytest.raises(MeasurementError, match="i\\(vcoil\\)"):
        measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    waves = pulse_waves()
    waves["v(din)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    waves = pulse_waves()
    waves["v(rx_p)"] = waves["v(rx_n)"].copy()
    with pytest.raises(MeasurementError, match="main lobe"):
        measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))


# Forwarded clock
def test_strobe_after_data_counts_from_the_edge_that_starts_the_ui():
    data = 1.1e-9 + np.arange(20) * UI
    strobes = 1.1e-9 + 0.3e-9 + np.arange(10) * 2 * UI
    assert measure.strobe_after_data(data, strobes, 40e-12, UI) == pytest.approx(340e-12)
    # A centre 10 ps into the next UI counts from that UI's edge, not from the one before.
    strobes = 1.1e-9 + UI - 30e-12 + np.arange(10) * 2 * UI
    assert measure.strobe_after_data(data, strobes, 40e-12, UI) == pytest.approx(10e-12)


def test_strobe_after_data_needs_data_that_change_every_ui():
    data = 1.1e-9 + np.arange(20) * 2 * UI
    with pytest.raises(MeasurementError):
        measure.strobe_after_data(data, 1.5e-9 + np.arange(10) * 2 * UI, 40e-12, UI)


def test_halves_unwrap_the_odd_time_next_to_the_even_one():
    assert bench.measure.halves(790e-12, 10e-12, UI) == pytest.approx([790e-12, 810e-12])
    assert bench.measure.halves(10e-12, 790e-12, UI) == pytest.approx([10e-12, -10e-12])
    assert bench.measure.halves(1210e-12, 420e-12, UI) == pytest.approx([410e-12, 420e-12])


def test_detector_slope_of_a_known_ramp():
    time = np.arange(0, 10e-9, STEP)
    # a triangle that rises at 2 V/ns through zero every 1.6 ns
    phase = np.mod(time, 1.6e-9)
    wave = np.where(phase < 0.8e-9, -0.4 + 2e9 * phase, 1.2 - 2e9 * phase)
    assert measure.detector_slope(time, wave, 1e-9) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.detector_slope(time, -1.0 + 0 * wave, 1e-9)


# Noise
def test_rms_of_white_noise_and_its_aperture_weight():
    frequency = np.linspace(1e6, 1e9, 2001)
    density = np.full(frequency.size, 1e-9)
    assert measure.rms(frequency, density) == pytest.approx(1e-9 * np.sqrt(1e9 - 1e6), rel=1e-6)
    weight = measure.aperture_weight(frequency, 40e-12)
    assert weight[0] == pytest.approx(1.0, abs=1e-4)
    assert measure.aperture_weight(np.array([1 / 40e-12]), 40e-12)[0] == pytest.approx(0.0, abs=1e-12)
    # White noise through an even 40 ps average has a noise bandwidth of 1 / (2 * 40 ps) = 12.5 GHz.
    wide = np.linspace(0, 2e12, 400001)
    white = np.full(wide.size, 1e-9)
    assert measure.rms(wide, white, measure.aperture_weight(wide, 40e-12)) == pytest.approx(
        1e-9 * np.sqrt(12.5e9), rel=0.01)


def test_rms_refuses_a_garbled_spectrum():
    with pytest.raises(MeasurementError):
        measure.rms(np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0]))
    with pytest.raises(MeasurementError):
        measure.rms(np.array([3.0, 2.0, 1.0]), np.array([1.0, 1.0, 1.0]))
    with pytest.raises(MeasurementError):
        measure.rms(np.array([1.0, 2.0, 3.0]), np.array([1.0, np.nan, 1.0]))


# Comparator
def test_flip_point_of_a_clean_and_of_a_blurred_comparator():
    x = np.arange(-40, 40, 2.0) * 1e-3
    level, band = measure.flip_point(x, x > 13e-3)
    assert level == pytest.approx(13e-3, abs=1e-3) and band == 0.0
    # Decisions that alternate from 10 to 20 mV put the level in the middle of the band.
    decided = (x > 20e-3) | ((x > 10e-3) & (np.round(x * 500) % 2 == 0))
    level, band = measure.flip_point(x, decided)
    assert level == pytest.approx(15e-3, abs=1.1e-3) and band > 5e-3


def test_flip_point_fails_when_the_sweep_misses_the_threshold():
    x = np.arange(-40, 40, 2.0) * 1e-3
    with pytest.raises(MeasurementError):
        measure.flip_point(x, x > 1.0)
    with pytest.raises(MeasurementError):
        measure.flip_point(x, x > -1.0)
    with pytest.raises(MeasurementError):
        measure.flip_point(x[:-1], x > 0)


def test_threshold_step_cancels_offset_in_each_pair():
    # Code 2 at 17.2 mV and code 8 at 44.2 mV with 0.4 mV of offset: 4.5 mV a code, 8.2 mV at code 0.
    step, zero = measure.threshold_step((17.6e-3, 16.8e-3), (44.6e-3, 43.8e-3), (2, 8))
    assert step == pytest.approx(4.5e-3) and zero == pytest.approx(8.2e-3)
    with pytest.raises(MeasurementError):
        measure.threshold_step((44.6e-3, 43.8e-3), (17.6e-3, 16.8e-3), (2, 8))


def test_trim_step_follows_the_sign_magnitude_convention():
    # A +6 trim lowers a 17 mV level to 5 mV and a -6 trim raises it to 29 mV: 2 mV a code.
    assert measure.trim_step(17e-3, 5e-3, 29e-3, 6) == pytest.approx(2e-3)
    assert measure.trim_step(17e-3, 8e-3, 29e-3, 6) == pytest.approx(1.75e-3)
    with pytest.raises(MeasurementError, match="sign"):
        measure.trim_step(17e-3, 29e-3, 5e-3, 6)
    with pytest.raises(MeasurementError, match="2:1"):
        measure.trim_step(17e-3, 14e-3, 29e-3, 6)


# Bench plumbing
def test_jobs_that_wait_for_a_missing_run_fail(tmp_path):
    job = bench.Job("vernier", lambda done: "", needs=["ramp"])
    with pytest.raises(bench.BenchError, match="ramp"):
        bench.run_jobs([job], str(tmp_path))


def test_record_puts_the_command_first(tmp_path):
    source = tmp_path / "figures.json"
    source.write_text(json.dumps({"corner": "slow", "ui_ps": 800.0}))
    target = tmp_path / "figures_slow.json"
    bench.record(str(source), str(target))
    text = json.loads(target.read_text())
    assert list(text)[0] == "generated_by" and text["ui_ps"] == 800.0


def test_rounded_keeps_six_significant_digits_everywhere():
    value = {"a": [1.23456789, {"b": -0.000123456789}], "c": 7, "d": "text"}
    assert bench.rounded(value) == {"a": [1.23457, {"b": -0.000123457}], "c": 7, "d": "text"}
