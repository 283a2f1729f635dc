"""Tests of the sign jump bench's reading and figure"""

import importlib.util
import os
import subprocess
import sys

import pytest

from tests import comparator_standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "sign_jump.py")
spec = importlib.util.spec_from_file_location("sign_jump", SCRIPT)
sign_jump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sign_jump)

SPAN = 16.0


def log(zero, sign, band=0.25, span=SPAN):
    """A run log in the form the deck prints, each flip point centred in its band."""
    lines = ["zero0_low_mv = 3.0", "high0 = 1.2"]
    for name, flips in (("zero", zero), ("sign", sign)):
        lines += [f"{name}{index}_low_mv = {flip - band / 2:.6e}" for index, flip in enumerate(flips)]
        lines += [f"{name}{index}_high_mv = {flip + band / 2:.6e}" for index, flip in enumerate(flips)]
    lines.append(f"span_mv = {span:.6e}")
    return "\n".join(lines) + "\n"


def run_post(folder, text):
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)


# Known answers
def test_move_is_the_flip_point_at_0x10_less_the_one_at_0x00():
    moves = sign_jump.jumps(sign_jump.flip_points(log([0.5, -1.0, 0.25, 2.0], [10.5, -1.5, -2.75, 2.0])))
    assert [move for move, _ in moves] == pytest.approx([10.0, -0.5, -3.0, 0.0])
    assert moves[0][1] == pytest.approx(0.25)


def test_worst_is_largest_magnitude_in_either_order():
    assert sign_jump.worst([0.5, -3.0, 2.0, 1.0]) == (1, 3.0)
    assert sign_jump.worst([1.0, 2.0, -3.0, 0.5]) == (2, 3.0)
    assert sign_jump.worst([-0.2, 0.3, 0.1, 0.0]) == (1, 0.3)
    assert sign_jump.worst([0.3, -0.2, 0.0, 0.1]) == (0, 0.3)


def test_crossed_bounds_give_their_middle():
    found = sign_jump.flip_points(log([1.0, 0.0, 0.0, 0.0], [0.0] * 4, band=-0.5))
    assert found["zero"][0] == pytest.approx((1.0, 0.5))


def test_script_prints_the_largest_move(tmp_path):
    done = run_post(tmp_path, log([0.5, -1.0, 0.25, 2.0], [10.5, -1.5, -2.75, 2.0]))
    assert done.returncode == 0, done.stderr
    assert "sign_jump_mv = 10.0000" in done.stdout
    assert "jump2_mv = -3.0000" in done.stdout
    assert "flip_sign0_mv = 10.5000" in done.stdout


# Missing or garbled input
def test_a_flip_point_at_the_search_edge_fails(tmp_path):
    text = log([0.0] * 4, [0.0] * 4).replace("sign2_high_mv = 1.250000e-01", f"sign2_high_mv = {SPAN:.6e}")
    done = run_post(tmp_path, text)
    assert done.returncode != 0
    assert "edge" in done.stderr
    assert "sign_jump_mv" not in done.stdout


def test_bounds_outside_the_search_fail():
    with pytest.raises(sign_jump.SignJumpError, match="outside"):
        sign_jump.flip_points(log([0.0, 20.0, 0.0, 0.0], [0.0] * 4))


def test_missing_bound_fails(tmp_path):
    done = run_post(tmp_path, log([0.0] * 4, [0.0] * 4).replace("sign1_low_mv", "sign1_low"))
    assert done.returncode != 0
    assert "sign1_low_mv" in done.stderr
    assert "sign_jump_mv" not in done.stdout


def test_garbled_value_fails():
    text = log([0.0] * 4, [0.0] * 4).replace("span_mv = 1.600000e+01", "span_mv = nan")
    with pytest.raises(sign_jump.OffsetError, match="span_mv"):
        sign_jump.flip_points(text)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), cwd=ROOT)
    assert done.returncode != 0
    assert "sign_jump_mv" not in done.stdout


# Search in the deck, run by ngspice on stand-in comparators
def test_deck_finds_each_move_of_the_sign_bit(tmp_path):
    offsets = (1.5e-3, -2e-3, 0.4e-3, -0.7e-3)
    jumps = (9e-3, 0.0, -4.5e-3, 2e-3)
    done = comparator_standin.run(tmp_path, comparator_standin.stand_in("sign_jump.sp", offsets, 2e-3, jumps))
    assert done.returncode == 0, done.stdout[-3000:]
    found = sign_jump.flip_points(done.stdout)
    for index, ((move, doubt), offset_v, jump) in enumerate(zip(sign_jump.jumps(found), offsets, jumps)):
        assert found["zero"][index][0] == pytest.approx(-1e3 * offset_v, abs=found["zero"][index][1] / 2 + 0.05)
        assert move == pytest.approx(1e3 * jump, abs=doubt + 0.05), f"comparator {index}"
    assert sign_jump.worst([move for move, _ in sign_jump.jumps(found)])[0] == 0


def test_deck_with_an_unread_decision_prints_no_result(tmp_path):
    deck = comparator_standin.stand_in("sign_jump.sp", (1e-3, 2e-3, 3e-3, 4e-3), 2e-3)
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("b2 ", "c2 ", "r2 ")))
    done = comparator_standin.run(tmp_path, deck)
    assert "decisions were not read" in done.stdout
    with pytest.raises(sign_jump.OffsetError):
        sign_jump.flip_points(done.stdout)
