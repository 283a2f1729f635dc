"""Tests of the plots' inputs"""

import importlib.util
import json
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "benches", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def rewritten(tmp_path, name, change):
    with open(os.path.join(CASES, name)) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def test_margin_scan_case():
    scan = plots.read_margin_scan(os.path.join(CASES, "margin_scan.csv"))
    assert scan["grid"].shape == (8, 16)
    assert scan["trained"] == (26, 9)
    assert scan["synthetic"]
    assert list(scan["strobes"][:2]) == [10, 12]
    assert list(scan["thrs"][:2]) == [1, 3]
    # Row thr 3 of the case reads 3333202100003333
    row = scan["grid"][list(scan["thrs"]).index(3)]
    assert "".join(str(cell) for cell in row) == "3333202100003333"
    assert scan["grid"][list(scan["thrs"]).index(9), list(scan["strobes"]).index(26)] == 0


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0], "strobe_code,error_class"] + [",".join(line.split(",")[::2]) for line in lines[2:]],
     "no column thr_code"),
    (lambda lines: lines[:-1], "127 cells"),
    (lambda lines: lines[1:], "does not begin"),
    (lambda lines: lines[:2] + ["10,1,4"] + lines[3:], "outside 0 to 3"),
    (lambda lines: lines[:2] + ["10,1"] + lines[3:], "2 fields"),
    (lambda lines: lines[:2] + ["10,1,x"] + lines[3:], "not an integer"),
    (lambda lines: lines[:3] + ["10,1,0"] + lines[4:], "not a grid"),
])
def test_margin_scan_refuses_a_garbled_file(tmp_path, change, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_margin_scan(rewritten(tmp_path, "margin_scan.csv", change))


def test_margin_scan_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot be read"):
        plots.read_margin_scan(str(tmp_path / "margin_scan.csv"))


def test_training_trace_case():
    trace = plots.read_training_trace(os.path.join(CASES, "training_trace.csv"))
    assert trace["synthetic"]
    assert trace["time_us"][0] == 0.0
    assert trace["strobe"][-1] == 26 and trace["thr"][-1] == 9
    assert trace["trim1"][-1] == 17
    assert np.all(np.diff(trace["time_us"]) > 0)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.rsplit(",", 1)[0] for line in lines], "no column trim3"),
    (lambda lines: lines[:3] + ["x" + lines[3]] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "rising"),
    (lambda lines: lines[:2], "holds fewer than two rows"),
])
def test_training_trace_refuses_a_garbled_file(tmp_path, change, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_training_trace(rewritten(tmp_path, "training_trace.csv", change))


def test_plots_of_the_logic_cases_are_small_and_named(tmp_path):
    for name in ("margin_scan", "training_trace"):
        path = str(tmp_path / f"{name}.png")
        getattr(plots, f"plot_{name}")(CASES, path, "test", "a run", None)
        assert 1000 < os.path.getsize(path) < plots.LARGEST_BYTES


def test_commit_of_a_run(tmp_path):
    assert plots.run_commit(str(tmp_path)) is None
    (tmp_path / "report.json").write_text(json.dumps({"commit": "f9910c9"}))
    assert plots.run_commit(str(tmp_path)) == "f9910c9"


def test_logged_numbers_take_the_last_line_and_refuse_a_missing_one(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lane: model: width_code = 2\nthreshold_mv = 40.5\nwidth_code = 3\n")
    assert plots.logged_numbers(str(path), ("width_code", "threshold_mv")) == {"width_code": 3.0,
                                                                                "threshold_mv": 40.5}
    with pytest.raises(plots.PlotError, match="lane_eye_ps"):
        plots.logged_numbers(str(path), ("lane_eye_ps",))
