"""Tests of the offset bench's residual and worst pick"""

import importlib.util
import os
import subprocess
import sys

import pytest

from tests import comparator_standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "offset.py")
spec = importlib.util.spec_from_file_location("offset", SCRIPT)
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)


def log(codes, flips, band=0.375):
    """A run log in the form the deck prints, with older values above the final ones."""
    lines = ["calibration_sign 0 1 0 1 0", "code0 = 0.0000000000e+00"]
    lines += [f"code{index} = {code:.10e}" for index, code in enumerate(codes)]
    lines += [f"flip{index}_mv = {flip:.10e}" for index, flip in enumerate(flips)]
    lines.append(f"band_mv = {band:.10e}")
    return "\n".join(lines) + "\n"


def run_post(folder, text):
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)


# Known answer
def test_residual_is_the_negative_flip_point():
    codes, residuals = offset.residuals(log([19, 3, 0, 16], [1.5, -2.25, 0.5, 0.125]))
    assert codes == [19, 3, 0, 16]
    assert residuals == [-1.5, 2.25, -0.5, -0.125]


def test_worst_is_largest_magnitude_in_either_order():
    assert offset.worst([-1.5, 2.25, -0.5, 0.125]) == (1, 2.25)
    assert offset.worst([2.25, -1.5, 0.125, -0.5]) == (0, 2.25)
    assert offset.worst([0.5, 1.0, -4.0, 3.0]) == (2, 4.0)
    assert offset.worst([0.5, -3.0, 4.0, 1.0]) == (2, 4.0)


def test_script_prints_worst_residual(tmp_path):
    done = run_post(tmp_path, log([19, 3, 0, 16], [1.5, -2.25, 0.5, 0.125]))
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 2.2500" in done.stdout
    assert "residual1_mv = 2.2500" in done.stdout
    assert "residual0_mv = -1.5000" in done.stdout


def test_script_prints_signed_trims_and_counts_those_at_the_end(tmp_path):
    done = run_post(tmp_path, log([0x1F, 15, 0x13, 14], [0.5, -0.5, 0.25, 0.0]))
    assert done.returncode == 0, done.stderr
    assert "trim0 = -15" in done.stdout
    assert "trim1 = 15" in done.stdout
    assert "trim2 = -3" in done.stdout
    assert "trim3 = 14" in done.stdout
    assert "trim_at_end = 2" in done.stdout


def test_signed_trim_and_end_count():
    assert [offset.signed_trim(code) for code in (0, 0x10, 1, 0x11, 15, 0x1F)] == [0, 0, 1, -1, 15, -15]
    assert offset.at_end([0, 0x10, 14, 0x1E]) == 0
    assert offset.at_end([15, 0x1F, 0x0F, 1]) == 3


def test_script_flags_a_flip_at_the_search_edge(tmp_path):
    done = run_post(tmp_path, log([31, 3, 0, 16], [-11.8, 0.25, 0.5, 0.125]))
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 11.8000" in done.stdout
    assert "at least" in done.stdout


def test_script_without_the_band_fails(tmp_path):
    text = log([1, 2, 3, 4], [0.1, 0.2, 0.3, 0.4]).replace("band_mv", "band")
    done = run_post(tmp_path, text)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


# Missing or garbled input
def test_missing_flip_fails():
    text = log([1, 2, 3, 4], [0.1, 0.2, 0.3, 0.4]).replace("flip2_mv", "flip_two")
    with pytest.raises(offset.OffsetError, match="flip2_mv"):
        offset.residuals(text)


def test_garbled_value_fails():
    text = log([1, 2, 3, 4], [0.1, 0.2, 0.3, 0.4]).replace("3.0000000000e-01", "nan")
    with pytest.raises(offset.OffsetError):
        offset.residuals(text)


def test_code_outside_five_bits_fails():
    with pytest.raises(offset.OffsetError, match="code1"):
        offset.residuals(log([1, 32, 3, 4], [0.1, 0.2, 0.3, 0.4]))


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), cwd=ROOT)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_empty_log_fails(tmp_path):
    done = run_post(tmp_path, "")
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


# Search in the deck, run by ngspice on stand-in comparators
TRIM_STEP = 2e-3


def stand_in(offsets, sign_jumps=(0, 0, 0, 0)):
    return comparator_standin.stand_in("offset.sp", offsets, TRIM_STEP, sign_jumps)


def expected_codes(offsets):
    """Trim codes of the same sign and magnitude search done in Python."""
    codes = []
    for offset_v in offsets:
        def says(code):
            sign = -1 if code & 16 else 1
            return offset_v + sign * (code & 15) * TRIM_STEP > 0
        polarity = says(0)
        code = 16 * polarity
        for weight in (8, 4, 2, 1):
            if says(code + weight) == polarity:
                code += weight
        codes.append(code)
    return codes


def run_stand_in(tmp_path, deck):
    return comparator_standin.run(tmp_path, deck)


@pytest.mark.parametrize("offsets", [(7.3e-3, -3.1e-3, 0.9e-3, -12.9e-3), (-12.9e-3, 0.9e-3, -3.1e-3, 7.3e-3)])
def test_deck_search_finds_known_trims_and_residuals(tmp_path, offsets):
    done = run_stand_in(tmp_path, stand_in(offsets))
    assert done.returncode == 0, done.stdout[-3000:]
    codes, residuals = offset.residuals(done.stdout)
    band = offset.read_value(done.stdout, "band_mv")
    assert 0 < band <= 1.0
    assert codes == expected_codes(offsets)
    for index, (code, offset_v) in enumerate(zip(codes, offsets)):
        truth = 1e3 * (offset_v + (-1 if code & 16 else 1) * (code & 15) * TRIM_STEP)
        assert abs(residuals[index] - truth) <= band / 2 + 0.05, f"comparator {index}"


def test_deck_finds_a_flip_point_that_the_sign_bit_alone_moves(tmp_path):
    # Comparator 0 ends at 0x10 with no magnitude, a code that the search never tries, and the sign bit
    # moves its flip point up by 10 mV to +9 mV. Comparator 3's sign bit moves it down by 4 mV.
    offsets = (1e-3, -3.1e-3, 0.9e-3, 2e-3)
    jumps = (10e-3, 0.0, 0.0, -4e-3)
    done = run_stand_in(tmp_path, stand_in(offsets, jumps))
    assert done.returncode == 0, done.stdout[-3000:]
    codes, residuals = offset.residuals(done.stdout)
    band = offset.read_value(done.stdout, "band_mv")
    assert codes[0] == 0x10
    assert abs(-residuals[0] - 9.0) <= band / 2 + 0.05
    for index, (code, offset_v, jump) in enumerate(zip(codes, offsets, jumps)):
        sign = -1 if code & 16 else 1
        truth = 1e3 * (offset_v + sign * (code & 15) * TRIM_STEP - (jump if code & 16 else 0))
        assert abs(residuals[index] - truth) <= band / 2 + 0.05, f"comparator {index}"
    assert offset.worst(residuals)[0] == 0


def test_deck_search_with_an_unread_decision_prints_no_result(tmp_path):
    deck = stand_in((1e-3, 2e-3, 3e-3, 4e-3))
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("b2 ", "c2 ", "r2 ")))
    done = run_stand_in(tmp_path, deck)
    assert "decisions were not read" in done.stdout
    with pytest.raises(offset.OffsetError):
        offset.residuals(done.stdout)
