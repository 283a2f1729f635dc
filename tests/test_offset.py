"""Tests of the offset bench's residual and worst pick"""

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "offset.py")
spec = importlib.util.spec_from_file_location("offset", SCRIPT)
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)


def log(codes, flips):
    """A run log in the form the deck prints, with older values above the final ones."""
    lines = ["calibration_step1 1 0 1 0", "code0 = 0.0000000000e+00"]
    lines += [f"code{index} = {code:.10e}" for index, code in enumerate(codes)]
    lines += [f"flip{index}_mv = {flip:.10e}" for index, flip in enumerate(flips)]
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


def test_script_flags_a_flip_at_the_search_edge(tmp_path):
    done = run_post(tmp_path, log([31, 3, 0, 16], [-15.75, 0.25, 0.5, 0.125]))
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 15.7500" in done.stdout
    assert "at least" in done.stdout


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


def stand_in(offsets):
    """Four ideal comparators with known offsets and a 2 mV sign-magnitude trim, wired as the deck's sources."""
    lines = ["* offset search on stand-in comparators", "vrx vdd_rx 0 1.2", "vgnd vss_rx 0 0"]
    outputs = ["set_even", "reset_even", "set_odd", "reset_odd"]
    for index, (offset_v, output) in enumerate(zip(offsets, outputs)):
        lines += [f"vcmp{index} rxp{index} 0 0.6", f"vcmn{index} rxn{index} 0 0.6"]
        if index % 2:
            lines += [f"vinp{index} inp{index} rxn{index} 0", f"vinn{index} rxp{index} inn{index} 0"]
        else:
            lines += [f"vinp{index} inp{index} rxp{index} 0", f"vinn{index} rxn{index} inn{index} 0"]
        lines += [f"vt{index}{bit} t{index}_{bit} vss_rx 0" for bit in range(5)]
        magnitude = " + ".join(f"{2 ** bit}*u(v(t{index}_{bit}) - 0.6)" for bit in range(4))
        trim = f"(1 - 2*u(v(t{index}_4) - 0.6))*({magnitude})*{TRIM_STEP}"
        lines.append(f"b{index} {output} 0 v = (v(inp{index}) - v(inn{index}) + {offset_v} + {trim} > 0) ? 1.2 : 0")
        lines.append(f"r{index} {output} 0 1k")
    with open(os.path.join(ROOT, "benches", "offset.sp")) as handle:
        deck = handle.read()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    return "\n".join(lines) + "\n" + control + "\n.end\n"


def expected(offset_v):
    """Trim code and printed flip point (mV) of the same search done in Python."""
    def says(code, given):
        sign = -1 if code & 16 else 1
        return given + offset_v + sign * (code & 15) * TRIM_STEP > 0
    polarity = says(0, 0.0)
    code = 16 * polarity
    for weight in (8, 4, 2, 1):
        if says(code + weight, 0.0) == polarity:
            code += weight
    low, high = -16e-3, 16e-3
    for _ in range(6):
        middle = (low + high) / 2
        if says(code, middle):
            high = middle
        else:
            low = middle
    return code, 500 * (low + high)


@pytest.mark.parametrize("offsets", [(7.3e-3, -3.1e-3, 0.9e-3, -12.9e-3), (-12.9e-3, 0.9e-3, -3.1e-3, 7.3e-3)])
def test_deck_search_finds_known_trims(tmp_path, offsets):
    (tmp_path / "search.sp").write_text(stand_in(offsets))
    done = subprocess.run(["ngspice", "-b", "search.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    codes, residuals = offset.residuals(done.stdout)
    for index, offset_v in enumerate(offsets):
        code, flip_mv = expected(offset_v)
        assert codes[index] == code, f"comparator {index}"
        assert residuals[index] == pytest.approx(-flip_mv, abs=1e-6), f"comparator {index}"
        assert abs(residuals[index] - 1e3 * (offset_v + (-1 if code & 16 else 1) * (code & 15) * TRIM_STEP)) <= 0.25


def test_deck_search_with_an_unread_decision_prints_no_result(tmp_path):
    deck = stand_in((1e-3, 2e-3, 3e-3, 4e-3))
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("b2 ", "r2 ")))
    (tmp_path / "search.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "search.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert "decisions were not read" in done.stdout
    with pytest.raises(offset.OffsetError):
        offset.residuals(done.stdout)
