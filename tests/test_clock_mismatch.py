"""Tests of the clock path mismatch figures"""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "clock_mismatch.py")
UI = 800e-12
STROBE_DELAY = 1.5e-9

spec = importlib.util.spec_from_file_location("bench_clock_mismatch", SCRIPT)
clock_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_mismatch)


def square(time, edges, supply=1.2, edge=40e-12):
    """A logic waveform starting low that toggles at each edge, with linear edges."""
    level = np.zeros_like(time)
    for index, when in enumerate(np.sort(edges)):
        ramp = np.clip((time - when) / edge + 0.5, 0, 1)
        high = index % 2 == 0
        level = np.where(time >= when - edge / 2, ramp if high else 1 - ramp, level)
    return supply * level


def lobe(time, peak, sign, height=0.17, back=0.1):
    """A main lobe peaking at peak and a return lobe of the other sign 250 ps later."""
    main = height * np.exp(-((time - peak) / 40e-12) ** 2)
    rest = back * np.exp(-((time - peak - 250e-12) / 80e-12) ** 2)
    return sign * (main - rest)


def waves(rise_lag=250e-12, fall_lag=250e-12, stop_odd_at=None, stop=24e-9):
    """Clock path waveforms: transmit clock, received doublets, ck after each main lobe and the two phases."""
    time = np.arange(0, stop, 2e-12)
    sent = 1e-9 + UI * np.arange(int((stop - 1e-9) / UI))
    rises, falls = sent[0::2], sent[1::2]
    peaks = 150e-12
    doublets = sum(lobe(time, edge + peaks, +1) for edge in rises) + sum(lobe(time, edge + peaks, -1)
                                                                          for edge in falls)
    ck_rise = rises + peaks + rise_lag
    ck_fall = falls + peaks + fall_lag
    ck = square(time, np.concatenate([ck_rise, ck_fall]))
    even = square(time, np.concatenate([ck_rise + STROBE_DELAY, ck_rise + STROBE_DELAY + UI]))
    odd_rises = ck_fall + STROBE_DELAY
    if stop_odd_at is not None:
        odd_rises = odd_rises[odd_rises < stop_odd_at]
    odd = square(time, np.concatenate([odd_rises, odd_rises + UI]))
    common = 0.6 + 0.1 * doublets
    return {"time": time, "v(clock_tx)": square(time, sent), "v(ckr_p)": common + doublets / 2,
            "v(ckr_n)": common - doublets / 2, "v(ck)": ck, "v(ck_even)": even, "v(ck_odd)": odd,
            "v(vdd_rx)": np.full_like(time, 1.2), "v(vss_rx)": np.zeros_like(time)}


def test_nominal_path_has_its_lag_and_no_spacing_error():
    figures = clock_mismatch.measure(waves())
    assert figures["clock_lag_ps"] == pytest.approx(250, abs=5)
    assert figures["strobe_spacing_ps"] == pytest.approx(0, abs=5)
    assert figures["strobe_stalls"] == 0


def test_edge_on_the_return_lobe_lags_past_a_ui():
    figures = clock_mismatch.measure(waves(rise_lag=950e-12))
    assert figures["clock_lag_ps"] == pytest.approx(950, abs=5)
    assert figures["clock_rise_lag_ps"] == pytest.approx(950, abs=5)
    assert figures["clock_fall_lag_ps"] == pytest.approx(250, abs=5)


@pytest.mark.parametrize("rise_lag, fall_lag", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_worse_lag_and_spacing_in_either_order(rise_lag, fall_lag):
    figures = clock_mismatch.measure(waves(rise_lag, fall_lag))
    assert figures["clock_lag_ps"] == pytest.approx(300, abs=5)
    assert figures["clock_rise_lag_ps"] == pytest.approx(rise_lag * 1e12, abs=5)
    assert figures["strobe_spacing_ps"] == pytest.approx(100, abs=5)
    assert figures["strobe_spacing_trained_ps"] == pytest.approx(100, abs=5)


def test_stopped_phase_counts_its_periods():
    figures = clock_mismatch.measure(waves(stop_odd_at=16e-9))
    assert figures["strobe_stalls_trained"] == 0
    assert figures["strobe_stalls_code32"] == 3
    assert figures["strobe_spacing_code32_ps"] == pytest.approx(800, abs=5)


def test_stopped_clock_lags_by_the_whole_search():
    data = waves()
    data["v(ck)"] = np.zeros_like(data["time"])
    figures = clock_mismatch.measure(data)
    assert figures["clock_lag_ps"] == pytest.approx(3200)


def test_missing_column_fails():
    data = waves()
    del data["v(ck_odd)"]
    with pytest.raises(clock_mismatch.MismatchError):
        clock_mismatch.measure(data)


def test_short_run_fails():
    with pytest.raises(clock_mismatch.MismatchError):
        clock_mismatch.measure(waves(stop=18e-9))


def test_cost_is_read_from_rusage():
    assert clock_mismatch.cpu_seconds("Total analysis time (seconds) = 12.4476 \n") == pytest.approx(12.4476)
    with pytest.raises(clock_mismatch.MismatchError):
        clock_mismatch.cpu_seconds("Total elapsed time (seconds) = 12.9\n")


@pytest.mark.parametrize("content", [None, "time v(ck)\nnot numbers here\n"])
def test_script_fails_without_its_waveform(tmp_path, content):
    if content is not None:
        (tmp_path / "waves.txt").write_text(content)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode != 0
    assert " = " not in run.stdout
