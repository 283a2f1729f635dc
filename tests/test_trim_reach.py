"""Tests of the trim reach bench's reading and figures"""

import importlib.util
import os
import subprocess
import sys

import pytest

from tests import comparator_standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "trim_reach.py")
spec = importlib.util.spec_from_file_location("trim_reach", SCRIPT)
trim_reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_reach)

SPANS = {"zero": 64.0, "far": 224.0, "near": 32.0}


def log(zero, plus, minus, band=0.25):
    """A run log in the form the deck prints, each flip point centred in its band."""
    lines = ["zero0_low_mv = 1.0", "high0 = 1.2"]
    for name, flips in (("zero", zero), ("plus", plus), ("minus", minus)):
        lines += [f"{name}{index}_low_mv = {flip - band / 2:.6e}" for index, flip in enumerate(flips)]
        lines += [f"{name}{index}_high_mv = {flip + band / 2:.6e}" for index, flip in enumerate(flips)]
    lines += [f"span_{name}_mv = {value:.6e}" for name, value in SPANS.items()]
    return "\n".join(lines) + "\n"


ZERO = [-7.3, 3.1, -0.9, 12.9]
PLUS = [-52.3, -41.9, -45.9, -32.1]
MINUS = [37.7, 48.1, 44.1, 57.9]


def write_sample(folder, seed, text):
    place = folder / "spec" / "trim_reach" / f"typical_sample_{seed}"
    place.mkdir(parents=True)
    (place / "run.log").write_text(text)


# Known answers
def test_offset_and_reach_from_the_flip_points():
    found = trim_reach.flip_points(log(ZERO, PLUS, MINUS))
    comparators = trim_reach.reaches(found)
    assert [one["offset"] for one in comparators] == pytest.approx([7.3, -3.1, 0.9, -12.9])
    assert [one["plus"] for one in comparators] == pytest.approx([45.0, 45.0, 45.0, 45.0])
    assert [one["minus"] for one in comparators] == pytest.approx([45.0, 45.0, 45.0, 45.0])
    assert found["zero"][0][1] == pytest.approx(0.25)


def test_the_last_printed_value_counts():
    text = log([0.0] * 4, [-40.0] * 4, [40.0] * 4) + log(ZERO, PLUS, MINUS)
    assert trim_reach.reaches(trim_reach.flip_points(text))[3]["offset"] == pytest.approx(-12.9)


def test_summary_of_known_comparators():
    comparators = [{"offset": offset, "plus": plus, "minus": minus}
                   for offset, plus, minus in ((2.0, 40.0, 44.0), (-2.0, 38.0, 50.0), (4.0, 45.0, 36.0), (0.0, 41.0, 47.0))]
    figures = trim_reach.summary(comparators)
    assert figures["systematic"] == pytest.approx(1.0)
    assert figures["sigma"] == pytest.approx((20.0 / 3) ** 0.5)
    assert figures["need"] == pytest.approx(5 * (20.0 / 3) ** 0.5 + 1.0)
    assert figures["plus"] == pytest.approx({"mean": 41.0, "smallest": 38.0, "surest": 38.0})
    assert figures["minus"] == pytest.approx({"mean": 44.25, "smallest": 36.0, "surest": 36.0})
    assert figures["smallest"] == 36.0
    assert figures["met"]


def test_the_verdict_takes_each_reach_less_its_bands():
    found = trim_reach.flip_points(log(ZERO, PLUS, MINUS, band=4.0))
    comparators = trim_reach.reaches(found)
    assert comparators[0]["plus_doubt"] == pytest.approx(4.0)
    figures = trim_reach.summary(comparators)
    assert figures["smallest"] == pytest.approx(45.0)
    assert figures["surest"] == pytest.approx(41.0)


def test_a_negative_systematic_offset_counts_by_its_size():
    comparators = [{"offset": offset, "plus": 20.0, "minus": 20.0} for offset in (-3.0, -5.0, -4.0)]
    figures = trim_reach.summary(comparators)
    assert figures["need"] == pytest.approx(5 * 1.0 + 4.0)
    assert figures["met"]
    comparators[1]["plus"] = 8.9
    assert not trim_reach.summary(comparators)["met"]


def test_summary_needs_two_comparators():
    with pytest.raises(trim_reach.TrimReachError):
        trim_reach.summary([{"offset": 1.0, "plus": 40.0, "minus": 40.0}])


def test_crossed_bounds_give_their_middle_and_distance():
    text = log(ZERO, PLUS, MINUS).replace(f"zero0_low_mv = {ZERO[0] - 0.125:.6e}", "zero0_low_mv = -6.3")
    flip, band = trim_reach.flip_points(text)["zero"][0]
    assert flip == pytest.approx((-6.3 + ZERO[0] + 0.125) / 2)
    assert band == pytest.approx(-6.3 - ZERO[0] - 0.125)


# Flip points at the search edge
def test_a_bound_that_never_moved_is_an_error():
    text = log(ZERO, PLUS, MINUS).replace(f"plus2_low_mv = {PLUS[2] - 0.125:.6e}", "plus2_low_mv = -224.0")
    with pytest.raises(trim_reach.TrimReachError, match="comparator 2 at trim \\+15 flips at the edge"):
        trim_reach.flip_points(text)


def test_a_flip_beyond_the_near_edge_is_an_error():
    text = log(ZERO, PLUS, MINUS).replace(f"minus1_low_mv = {MINUS[1] - 0.125:.6e}", "minus1_low_mv = -32.0")
    text = text.replace(f"minus1_high_mv = {MINUS[1] + 0.125:.6e}", "minus1_high_mv = -31.5")
    with pytest.raises(trim_reach.TrimReachError, match="comparator 1 at trim -15"):
        trim_reach.flip_points(text)


def test_bounds_outside_the_search_are_an_error():
    text = log(ZERO, PLUS, MINUS).replace(f"zero3_high_mv = {ZERO[3] + 0.125:.6e}", "zero3_high_mv = 70.0")
    with pytest.raises(trim_reach.TrimReachError, match="outside its search"):
        trim_reach.flip_points(text)


# Missing or garbled input
def test_missing_bound_fails():
    text = log(ZERO, PLUS, MINUS).replace("minus3_high_mv", "minus3_top")
    with pytest.raises(trim_reach.OffsetError, match="minus3_high_mv"):
        trim_reach.flip_points(text)


def test_missing_span_fails():
    text = log(ZERO, PLUS, MINUS).replace("span_far_mv", "span_far")
    with pytest.raises(trim_reach.OffsetError, match="span_far_mv"):
        trim_reach.flip_points(text)


def test_garbled_bound_fails():
    text = log(ZERO, PLUS, MINUS).replace(f"zero1_low_mv = {ZERO[1] - 0.125:.6e}", "zero1_low_mv = nan")
    with pytest.raises(trim_reach.OffsetError):
        trim_reach.flip_points(text)


# Post of one run and the summary of a run folder
def run_script(arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_post_prints_each_comparator(tmp_path):
    (tmp_path / "run.log").write_text(log(ZERO, PLUS, MINUS))
    done = run_script([], tmp_path)
    assert done.returncode == 0, done.stderr
    assert "offset3_mv = -12.9000" in done.stdout
    assert "reach_plus0_mv = 45.0000" in done.stdout
    assert "reach_minus2_mv = 45.0000" in done.stdout
    assert "band_mv = 0.2500" in done.stdout


def test_post_of_an_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    done = run_script([], tmp_path)
    assert done.returncode != 0
    assert "reach_plus0_mv" not in done.stdout


def test_summary_reads_every_sample_and_ends_with_the_verdict(tmp_path):
    write_sample(tmp_path, 1, log(ZERO, PLUS, MINUS))
    write_sample(tmp_path, 2, log([value + 1.0 for value in ZERO], PLUS, MINUS))
    done = run_script(["--summary", str(tmp_path), "--corner", "typical"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert "2 samples, 8 comparators" in done.stdout
    assert done.stdout.strip().splitlines()[-1].startswith("trim_reach typical: met")


def test_summary_of_a_short_reach_is_missed(tmp_path):
    write_sample(tmp_path, 1, log(ZERO, [flip - 10.0 for flip in ZERO], MINUS))
    write_sample(tmp_path, 2, log(ZERO, PLUS, MINUS))
    done = run_script(["--summary", str(tmp_path), "--corner", "slow"], tmp_path)
    assert done.returncode == 1
    assert done.stdout.strip().splitlines()[-1].startswith("trim_reach slow: missed, smallest reach 10.0 mV (9.8 mV less its bands)")


def test_summary_with_a_failed_sample_fails(tmp_path):
    write_sample(tmp_path, 1, log(ZERO, PLUS, MINUS))
    write_sample(tmp_path, 2, "trim reach search: 2 decisions were not read\n")
    done = run_script(["--summary", str(tmp_path)], tmp_path)
    assert done.returncode != 0
    assert "met" not in done.stdout


def test_summary_of_an_empty_folder_fails(tmp_path):
    done = run_script(["--summary", str(tmp_path)], tmp_path)
    assert done.returncode != 0
    assert "holds no trim_reach run" in done.stderr


# Search in the deck, run by ngspice on stand-in comparators
@pytest.mark.parametrize("offsets, step", [((7.3e-3, -3.1e-3, 0.9e-3, -12.9e-3), 5e-3),
                                           ((-12.9e-3, 0.9e-3, -3.1e-3, 7.3e-3), 2e-3)])
def test_deck_search_finds_known_flip_points(tmp_path, offsets, step):
    done = comparator_standin.run(tmp_path, comparator_standin.stand_in("trim_reach.sp", offsets, step))
    assert done.returncode == 0, done.stdout[-3000:]
    found = trim_reach.flip_points(done.stdout)
    for index, offset_v in enumerate(offsets):
        for name, trim in trim_reach.TRIMS:
            flip, band = found[name][index]
            truth = -1e3 * (offset_v + trim * step)
            assert 0 < band <= 1.0
            assert abs(flip - truth) <= band / 2 + 0.05, f"comparator {index} at trim {trim}"


def test_deck_search_with_an_unread_decision_prints_no_result(tmp_path):
    deck = comparator_standin.stand_in("trim_reach.sp", (1e-3, 2e-3, 3e-3, 4e-3), 3e-3)
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("b3 ", "c3 ", "r3 ")))
    done = comparator_standin.run(tmp_path, deck)
    assert "decisions were not read" in done.stdout
    with pytest.raises(trim_reach.OffsetError):
        trim_reach.flip_points(done.stdout)
