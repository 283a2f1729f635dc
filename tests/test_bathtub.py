"""Tests of the transistor bathtub's sweep and plot"""

import importlib.util
import json
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def loaded(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bathtub = loaded("bathtub")
plots = loaded("plots")


def points(errors, first=10, step=10.0):
    return [{"code": first + index, "position_ps": step * (first + index), "errors": count, "bits": 254}
            for index, count in enumerate(errors)]


# Error-free span

def test_span_around_trained_code():
    span = bathtub.error_free_span(points([12, 3, 0, 0, 0, 1, 40]), trained=13)
    assert (span["first_code"], span["last_code"]) == (12, 14)
    assert span["span_ps"] == pytest.approx(20.0)
    assert span["bound_ps"] == pytest.approx(40.0)
    assert span["centre_ps"] == pytest.approx(130.0)
    assert span["holds_trained"]


def test_failed_deck_ends_a_span_and_is_no_zero():
    span = bathtub.error_free_span(points([5, 0, None, 0, 0, 0, 7]), trained=14)
    assert (span["first_code"], span["last_code"]) == (13, 15)
    assert span["span_ps"] == pytest.approx(20.0)


def test_sweep_ending_error_free_leaves_the_bound_open():
    span = bathtub.error_free_span(points([9, 0, 0, 0]), trained=12)
    assert span["bound_ps"] is None
    assert span["span_ps"] == pytest.approx(20.0)


def test_no_error_free_code():
    assert bathtub.error_free_span(points([1, 2, None]), trained=11) is None


def test_trained_code_with_errors_takes_the_widest_span():
    span = bathtub.error_free_span(points([0, 4, 0, 0, 0, 2]), trained=11)
    assert (span["first_code"], span["last_code"]) == (12, 14)
    assert not span["holds_trained"]


def test_codes_not_run_are_skipped():
    sparse = [point for point in points([3, 0, 0, 0, 0, 0, 6]) if point["code"] not in (12, 14)]
    span = bathtub.error_free_span(sparse, trained=13)
    assert (span["first_code"], span["last_code"]) == (11, 15)
    assert span["bound_ps"] == pytest.approx(60.0)


# Strobe codes against the eye

def test_positions_follow_the_trained_code():
    positions = bathtub.strobe_positions(100.0, [0.0, 40.0, 80.0, 120.0], 2, 600.0, 800.0)
    assert positions == pytest.approx([300.0, 340.0, 380.0, 420.0])


def test_positions_need_a_rising_table():
    with pytest.raises(bathtub.BathtubError, match="does not rise"):
        bathtub.strobe_positions(0.0, [0.0, 40.0, 30.0], 1, 0.0, 800.0)
    with pytest.raises(bathtub.BathtubError, match="outside the delay table"):
        bathtub.strobe_positions(0.0, [0.0, 40.0], 2, 0.0, 800.0)


def test_sweep_reaches_beyond_each_eye_edge():
    positions = np.array([-100.0, -60.0, -20.0, 20.0, 60.0, 100.0, 140.0, 180.0, 220.0, 260.0])
    assert bathtub.sweep_codes(positions, 50.0, 3, outside=2) == [0, 1, 2, 3, 4, 5]
    assert bathtub.sweep_codes(positions, 50.0, 7, outside=2) == [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    with pytest.raises(bathtub.BathtubError, match="no strobe code"):
        bathtub.sweep_codes(positions + 1000.0, 50.0, 3)


def test_code_list():
    assert bathtub.code_list("0-2, 5,4", 64) == [0, 1, 2, 4, 5]
    for text in ("3-1", "x", "70", "1,,2"):
        with pytest.raises(bathtub.BathtubError):
            bathtub.code_list(text, 64)


# Lane bench run

LOG = """lane: model: width_code = 3
lane: trained codes: strobe 23, threshold 7 (45.2 mV), trims 0, 0, 0, 0, width 3, strength 7
strobe_code = 23
threshold_code = 7
width_code = 2
trim0_code = 1
trim1_code = 0
trim2_code = 17
trim3_code = 0
threshold_mv = 45.22
aggressor_ohms = 36.211
"""


def test_logged_values_take_bare_lines():
    values = bathtub.logged_values(LOG, bathtub.LOGGED_CODES + bathtub.LOGGED_FIGURES, "log")
    assert values["width_code"] == 2
    assert values["trim2_code"] == 17
    assert values["threshold_mv"] == pytest.approx(45.22)


@pytest.mark.parametrize("text", [LOG.replace("strobe_code = 23", ""), LOG.replace("= 45.22", "= nan"),
                                  LOG.replace("aggressor_ohms = 36.211", "aggressor_ohms =")])
def test_logged_values_missing_or_garbled(text):
    with pytest.raises(bathtub.BathtubError):
        bathtub.logged_values(text, bathtub.LOGGED_CODES + bathtub.LOGGED_FIGURES, "log")


def test_supplies():
    assert bathtub.supplies(".param vdd=1.14\n.param vdd_rx=1.26\n", "h") == {"vdd": 1.14, "vdd_rx": 1.26}
    with pytest.raises(bathtub.BathtubError, match="vdd_rx"):
        bathtub.supplies(".param vdd=1.14\n", "h")


def test_unfinished_lane_run(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    with pytest.raises(bathtub.BathtubError, match="lane_cells.spice is missing"):
        bathtub.lane_run(str(tmp_path))


# Plot

def sweep_folder(tmp_path, change=None):
    lane_run = tmp_path / "lane"
    lane_run.mkdir()
    (lane_run / "cells.spice").write_text("* The cells of bench lane\n* rx_frontend, extracted by the project\n")
    offsets = np.linspace(-400, 400, 81)
    sweep = {"corner": "slow", "lane_run": str(lane_run), "lane_run_commit": None, "decks_commit": "abc",
             "command": "benches/bathtub.py lane --out sweep", "threshold_mv": 45.2, "bits": 254,
             "points": points([60, 2, 0, 0, 0, 0, 1, 90], first=20, step=38.0),
             "span": {"first_code": 22, "last_code": 25, "span_ps": 114.0, "bound_ps": 190.0, "centre_ps": 897.0},
             "model": {"eye": [-95.0, 95.0], "eye_ps": 190.0, "window": [-68.0, 61.0], "window_ps": 129.0,
                       "margin_offset_ps": offsets.tolist(), "margin_mv": (20 - offsets ** 2 / 400).tolist(),
                       "sigma_mv": 0.96, "tau_j_ps": 2.75}}
    for point in sweep["points"]:
        point["position_ps"] -= 900.0
    if change:
        change(sweep)
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "bathtub.json").write_text(json.dumps(sweep))
    return str(folder)


def test_plot_writes_a_small_png(tmp_path):
    path = tmp_path / "bathtub_transistor_slow.png"
    plots.plot_bathtub_transistor(sweep_folder(tmp_path), str(path), "plots.py bathtub_transistor")
    assert 0 < os.path.getsize(path) < plots.LARGEST_BYTES


def test_plot_marks_a_failed_deck(tmp_path):
    def fail(sweep):
        sweep["points"][3]["errors"] = None
    path = tmp_path / "failed.png"
    plots.plot_bathtub_transistor(sweep_folder(tmp_path, fail), str(path), "plots.py bathtub_transistor")
    assert os.path.exists(path)


@pytest.mark.parametrize("change, message", [
    (lambda sweep: sweep.pop("points"), "no points"),
    (lambda sweep: sweep["model"].pop("window"), "no model.window"),
    (lambda sweep: sweep["points"][0].pop("errors"), "without code"),
    (lambda sweep: sweep.update(points=[]), "no point"),
])
def test_plot_input_missing(tmp_path, change, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_bathtub(sweep_folder(tmp_path, change))


def test_plot_input_garbled(tmp_path):
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "bathtub.json").write_text("{ not json")
    with pytest.raises(plots.PlotError, match="not JSON"):
        plots.read_bathtub(str(folder))
    with pytest.raises(plots.PlotError, match="cannot be read"):
        plots.read_bathtub(str(tmp_path / "absent"))
