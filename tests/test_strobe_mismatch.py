"""Tests of the strobe line mismatch figures"""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "strobe_mismatch.py")
UI = 800e-12
LINE_DELAY = 1.5e-9
BUFFER_DELAY = 100e-12

from test_clock_mismatch import square  # noqa: E402

spec = importlib.util.spec_from_file_location("bench_strobe_mismatch", SCRIPT)
strobe_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strobe_mismatch)


def waves(input_error=0.0, line_error=0.0, odd_late=0.0, stop=22.8e-9, stop_odd_at=None):
    """Input clock, line output and the two strobe phases, with the given high time errors and odd lag."""
    time = np.arange(0, stop, 2e-12)
    rises = 1e-9 + 2 * UI * np.arange(int((stop - 1e-9) / (2 * UI)))
    falls = rises + UI + input_error
    strobe_rises = rises + LINE_DELAY
    strobe_falls = falls + LINE_DELAY + line_error
    even_rises = strobe_rises + BUFFER_DELAY
    odd_rises = strobe_falls + BUFFER_DELAY + odd_late
    if stop_odd_at is not None:
        odd_rises = odd_rises[odd_rises < stop_odd_at]
    return {"time": time,
            "v(ck)": square(time, np.concatenate([rises, falls])),
            "v(ck_strobe)": square(time, np.concatenate([strobe_rises, strobe_falls])),
            "v(ck_even)": square(time, np.concatenate([even_rises, even_rises + UI / 2])),
            "v(ck_odd)": square(time, np.concatenate([odd_rises, odd_rises + UI / 2])),
            "v(vdd_rx)": np.full_like(time, 1.2), "v(vss_rx)": np.zeros_like(time)}


def test_ideal_path_has_no_error():
    figures = strobe_mismatch.measure(waves())
    assert figures["input_duty_pct"] == pytest.approx(50, abs=0.1)
    assert figures["strobe_spacing_ps"] == pytest.approx(0, abs=2)
    assert figures["strobe_skew_ps"] == pytest.approx(0, abs=2)
    assert figures["strobe_stalls"] == 0


def test_input_error_shows_in_spacing_but_not_in_skew():
    figures = strobe_mismatch.measure(waves(input_error=-12e-12))
    assert figures["input_duty_error_ps"] == pytest.approx(-12, abs=1)
    assert figures["strobe_spacing_code32_ps"] == pytest.approx(12, abs=2)
    assert figures["strobe_skew_code32_ps"] == pytest.approx(0, abs=2)


def test_line_and_buffer_errors_add_in_the_skew():
    figures = strobe_mismatch.measure(waves(input_error=-10e-12, line_error=-8e-12, odd_late=3e-12))
    assert figures["line_duty_error_trained_ps"] == pytest.approx(-8, abs=1)
    assert figures["line_duty_error_code32_ps"] == pytest.approx(-8, abs=1)
    assert figures["strobe_skew_trained_ps"] == pytest.approx(-5, abs=2)
    assert figures["strobe_skew_ps"] == pytest.approx(5, abs=2)
    assert figures["strobe_spacing_ps"] == pytest.approx(15, abs=2)


def test_stopped_phase_counts_its_periods():
    figures = strobe_mismatch.measure(waves(stop=24e-9, stop_odd_at=16e-9))
    assert figures["strobe_stalls_trained"] == 0
    assert figures["strobe_stalls_code32"] == 3
    assert figures["strobe_skew_code32_ps"] > 4000


def test_missing_column_fails():
    data = waves()
    del data["v(ck_strobe)"]
    with pytest.raises(strobe_mismatch.MismatchError):
        strobe_mismatch.measure(data)


def test_short_run_fails():
    with pytest.raises(strobe_mismatch.MismatchError):
        strobe_mismatch.measure(waves(stop=18e-9))


@pytest.mark.parametrize("content", [None, "time v(ck)\nnot numbers here\n"])
def test_script_fails_without_its_waveform(tmp_path, content):
    if content is not None:
        (tmp_path / "waves.txt").write_text(content)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode != 0
    assert "strobe_mismatch" in run.stderr
