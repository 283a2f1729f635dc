"""Tests of the drift figures and the ring measurement"""

import copy
import importlib.util
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from model import drift
from model.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
measure = bench.measure

UI = 800.0


def corner(step, code0, eye, code, path, period, margins=(60.0, 80.0)):
    """Figures of one corner with a straight strobe table of step ps a code."""
    return {"ui_ps": UI, "strobe_delay_ps": [step * index for index in range(64)], "strobe_code0_ps": [code0, code0 + 3],
            "eye_centre_ps": eye, "trained_strobe_code": code, "receive_clock_path_ps": path,
            "ring_period_ps": period, "window_margin_ps": list(margins)}


# Fast trains at code 20 with the eye centre 10 ps before the strobe; slow has 40 ps steps.
FAST = corner(15.0, 100.0, 390.0, 20, 1000.0, 2800.0)
SLOW = corner(40.0, 300.0, 680.0, 10, 2200.0, 6500.0, margins=(70.0, 52.0))


# Positions and drift
def test_position_at_trained_code():
    assert drift.strobe_position(FAST, 20) == pytest.approx(100 + 300 - 390)


def test_drift_fast_to_slow():
    # At slow, code 20 puts the aperture at 300 + 800 = 1100 ps, 420 ps after the eye centre: one copy
    # later that is -380 ps, and less the 10 ps that fast was trained off centre, -390 ps.
    assert drift.strobe_drift(FAST, SLOW) == pytest.approx(-390.0)


def test_drift_changes_sign_with_direction():
    # An eye that arrives 40 ps earlier leaves the strobe 40 ps late.
    early = copy.deepcopy(FAST)
    early["eye_centre_ps"] = 350.0
    assert drift.strobe_drift(FAST, early) == pytest.approx(40.0)
    assert drift.strobe_drift(early, FAST) == pytest.approx(-40.0)


def test_drift_takes_the_nearest_copy():
    moved = copy.deepcopy(FAST)
    moved["eye_centre_ps"] = 390.0 - 700.0
    # 700 ps later is one UI less 100 ps, so the nearest copy lies 100 ps the other way.
    assert drift.strobe_drift(FAST, moved) == pytest.approx(-100.0)
    assert drift.nearest_copy(450.0, UI) == pytest.approx(-350.0)
    assert drift.nearest_copy(-350.0, UI) == pytest.approx(-350.0)


# Ring counts and the limit
def test_ring_count():
    assert drift.ring_count(3200.0) == pytest.approx(512.0)
    first, second, change = drift.ring_count_change(FAST, SLOW)
    assert first == pytest.approx(1638400 / 2800)
    assert change == pytest.approx(1638400 / 6500 - 1638400 / 2800)


def test_ps_per_count_and_limit():
    # At fast's code 20 the slow path is 2200 + 40 * (20 - 10) = 2600 ps, 1600 ps above fast's.
    per_count = drift.ps_per_count(FAST, SLOW)
    change = 1638400 / 6500 - 1638400 / 2800
    assert per_count == pytest.approx(1600 / change)
    assert per_count < 0
    limit = drift.drift_limit(52.0, per_count)
    assert limit == pytest.approx(52.0 / abs(per_count) - 1)
    assert 8 < limit < 10


def test_limit_takes_the_smaller_margin_of_both_corners():
    # Fast's margins are 60 and 80 ps, slow's 70 and 52 ps, so the limit rests on 52 ps.
    found = dict(drift.report(FAST, SLOW))
    assert found["window_margin_ps"] == pytest.approx(52.0)
    assert found["drift_limit_counts"] == pytest.approx(52.0 / abs(found["ps_per_count"]) - 1)


def test_ps_per_count_at_the_slower_corner():
    # The path moves 1600 ps over 3700 ps of period, and at 6500 ps a count is 6500**2 / 1638400 ps of period.
    slope = drift.ps_per_count_at_slower(FAST, SLOW)
    assert slope == pytest.approx(-1600 / 3700 * 6500 ** 2 / 1638400)
    assert abs(drift.ps_per_count_at_slower(SLOW, FAST)) > abs(drift.ps_per_count(SLOW, FAST))
    same = copy.deepcopy(SLOW)
    same["ring_period_ps"] = FAST["ring_period_ps"]
    with pytest.raises(drift.DriftError):
        drift.ps_per_count_at_slower(FAST, same)


def test_report_lists_every_figure():
    names = [name for name, _ in drift.report(FAST, SLOW)]
    for name in ("drift_ps", "ring_count_train", "ring_count_run", "ring_count_change", "drift_limit_counts"):
        assert name in names


@pytest.mark.parametrize("key", ["ring_period_ps", "eye_centre_ps", "trained_strobe_code", "receive_clock_path_ps",
                                 "strobe_delay_ps", "window_margin_ps"])
def test_missing_figure_fails(key):
    broken = copy.deepcopy(SLOW)
    del broken[key]
    with pytest.raises(drift.DriftError):
        drift.report(FAST, broken)


def test_garbled_figures_fail():
    broken = copy.deepcopy(SLOW)
    broken["ring_period_ps"] = "fast"
    with pytest.raises(drift.DriftError):
        drift.report(FAST, broken)
    broken = copy.deepcopy(SLOW)
    broken["strobe_delay_ps"] = broken["strobe_delay_ps"][:10]
    with pytest.raises(drift.DriftError):
        drift.report(FAST, broken)
    with pytest.raises(drift.DriftError):
        drift.drift_limit(0.0, 5.0)


def test_command_line(tmp_path):
    train, run = tmp_path / "fast.json", tmp_path / "slow.json"
    train.write_text(json.dumps(FAST))
    run.write_text(json.dumps(SLOW))
    done = subprocess.run([sys.executable, "-m", "model", str(train), "--drift", str(run)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "drift_ps = -390.000" in done.stdout
    assert "drift_limit_counts = " in done.stdout
    missing = tmp_path / "missing.json"
    done = subprocess.run([sys.executable, "-m", "model", str(train), "--drift", str(missing)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0


# Ring period
def ring_wave(period, start, stop, end=None, step=1e-12, level=1.2, edge=50e-12):
    """A ring that rises at start + n period while start <= t < stop, and stays low otherwise."""
    end = end or stop + 2 * period
    time = np.arange(0.0, end, step)
    phase = np.mod(time - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((period / 2 - phase) / edge + 1, 0, 1)
    wave = level * np.minimum(rising, falling)
    wave[(time < start) | (time >= stop - 0.01 * period)] = 0.0
    return time, wave


def test_ring_period_known():
    time, wave = ring_wave(2.8e-9, 1e-9, 30e-9)
    period = measure.ring_period(time, wave, 0.6, 0.9e-9, 30e-9, 2, 4)
    assert period == pytest.approx(2.8e-9, rel=1e-3)


def test_ring_with_too_few_edges_fails():
    time, wave = ring_wave(6.5e-9, 1e-9, 30e-9)
    with pytest.raises(MeasurementError):
        measure.ring_period(time, wave, 0.6, 0.9e-9, 30e-9, 2, 4)


def test_ring_that_runs_on_fails():
    time, wave = ring_wave(2.8e-9, 1e-9, 40e-9, end=40e-9)
    with pytest.raises(MeasurementError):
        measure.ring_period(time, wave, 0.6, 0.9e-9, 30e-9, 2, 4)


def test_ring_that_idles_high_fails():
    time, wave = ring_wave(2.8e-9, 1e-9, 30e-9)
    wave[time < 1e-9] = 1.2
    with pytest.raises(MeasurementError):
        measure.ring_period(time, wave, 0.6, 0.9e-9, 30e-9, 2, 4)


def test_irregular_ring_fails():
    time, wave = ring_wave(2.8e-9, 1e-9, 30e-9)
    late = (time > 12e-9) & (time < 13e-9)
    wave[late] = 0.0
    with pytest.raises(MeasurementError):
        measure.ring_period(time, wave, 0.6, 0.9e-9, 30e-9, 2, 4)


# Receive clock path
def test_chain_traced_back_to_its_input():
    time = np.arange(0.0, 4e-9, 1e-12)

    def step_at(when, rising):
        wave = np.clip((time - when) / 40e-12, 0, 1) * 1.2
        return wave if rising else 1.2 - wave

    # Input rises at 1.0 ns, inverts at 1.1 ns and rises again at 1.25 ns.
    traces = [step_at(1.0e-9, True), step_at(1.1e-9, False), step_at(1.25e-9, True)]
    start, direction = measure.chain_start(time, traces, 0.6, 1.25e-9 + 20e-12, +1)
    assert start == pytest.approx(1.02e-9, abs=1e-12)
    assert direction == +1
    with pytest.raises(MeasurementError):
        measure.chain_start(time, traces, 0.6, 0.5e-9, +1)


def test_lobe_arrival():
    time = np.arange(0.0, 2e-9, 1e-12)
    lobe = 0.1 * np.exp(-((time - 1.0e-9) / 50e-12) ** 2)
    # Half the peak is reached sqrt(ln 2) * 50 ps ahead of it.
    # A smaller lobe of the other sign 200 ps later is passed over.
    wave = lobe - 0.04 * np.exp(-((time - 1.2e-9) / 50e-12) ** 2)
    arrival = measure.lobe_arrival(time, wave, 1.1e-9, 0.8e-9, 0.2e-9)
    assert arrival == pytest.approx(1.0e-9 - np.sqrt(np.log(2)) * 50e-12, abs=1e-12)
    assert measure.lobe_arrival(time, -wave, 1.3e-9, 0.8e-9, 0.2e-9, sign=-1) == pytest.approx(arrival, abs=1e-12)
    with pytest.raises(MeasurementError):
        measure.lobe_arrival(time, wave, 0.95e-9, 0.4e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        measure.lobe_arrival(time, -lobe, 1.1e-9, 0.4e-9, 0.2e-9)


# Ring period among the model's figures
def test_model_figures_carry_the_ring_period():
    from model.figures import FigureError, load_figures

    with open(os.path.join(ROOT, "tests", "cases", "figures_typical.json")) as handle:
        raw = json.load(handle)
    raw["ring_period_ps"] = 4277.7
    assert load_figures(raw)["ring_period_ps"] == pytest.approx(4277.7)
    raw["ring_period_ps"] = -1.0
    with pytest.raises(FigureError):
        load_figures(raw)


def test_drift_corner_takes_the_typical_strobe_bound():
    decks = bench.decks
    cold = decks.strobe_bound({"vdd_rx": 1.26, "corner": "cold_high"}, 63)
    assert cold == pytest.approx(decks.strobe_bound({"vdd_rx": 1.2, "corner": "typical"}, 63))
    assert cold > decks.strobe_bound({"vdd_rx": 1.26, "corner": "fast"}, 63)
