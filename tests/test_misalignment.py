"""Tests of the misalignment sweep"""

import os
import shutil

import numpy as np
import pytest

from channel import coils
from model.analysis import analyse
from model.figures import at_width, load_figures, with_trims
from model.misalignment import SweepError, bench_log, corner_sweep, couplings, scaled

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FIGURES = os.path.join(CASES, "figures_typical.json")


def model_folder(tmp_path, width_code, window_ui, trims=(0, 0, 0, 0)):
    folder = tmp_path / "model"
    folder.mkdir()
    shutil.copy(FIGURES, folder / "figures.json")
    trim_lines = "".join(f"trained_trim{index} = {code}\n" for index, code in enumerate(trims))
    (folder / "command.log").write_text(f"model: started\n{trim_lines}window_ui = 0.1000\nwidth_code = {width_code}\n"
                                        f"window_threshold_mv = 30.00\nmodel_threshold_window_ui = {window_ui:.4f}\n")
    return str(folder)


def test_coupling_at_zero_offset_is_the_aligned_k():
    k = couplings([0.0, 10.0, 30.0, 60.0])
    assert k[0] == pytest.approx(coils.TARGET_K, rel=1e-4)
    assert np.all(np.diff(k) < 0)
    assert k[2] == pytest.approx(0.2123, abs=1e-3)


def test_scaled_coupling_halves_the_received_lobe():
    figures = at_width(load_figures(FIGURES), 0)
    full = analyse(figures)
    half = analyse(scaled(figures, 0.11, 0.22))
    assert half["peak_mv"] == pytest.approx(full["peak_mv"] / 2, rel=1e-6)


def test_sweep_gives_the_logged_window_back(tmp_path):
    window = analyse(at_width(load_figures(FIGURES), 0))["window_ui"]
    folder = model_folder(tmp_path, 0, window)
    k = couplings([0.0, 30.0])
    result = corner_sweep(folder, [0.0, 30.0], k)
    assert result["rows"][0]["window_ui"] == pytest.approx(window, abs=1e-4)
    assert result["rows"][1]["peak_mv"] < result["rows"][0]["peak_mv"]
    assert result["rows"][1]["k"] == pytest.approx(k[1])


def test_sweep_takes_the_trained_trims_as_the_bench_does(tmp_path):
    trims = [1, 1, 1, 1]
    untrimmed = analyse(at_width(load_figures(FIGURES), 0))["window_ui"]
    window = analyse(with_trims(at_width(load_figures(FIGURES), 0), trims))["window_ui"]
    assert window != pytest.approx(untrimmed, abs=1e-4)
    folder = model_folder(tmp_path, 0, window, trims)
    result = corner_sweep(folder, [0.0], couplings([0.0]))
    assert result["rows"][0]["window_ui"] == pytest.approx(window, abs=1e-4)


def test_a_log_without_trained_trims_fails(tmp_path):
    folder = tmp_path / "model"
    folder.mkdir()
    (folder / "command.log").write_text("window_ui = 0.2923\nwidth_code = 0\nwindow_threshold_mv = 30.00\n"
                                        "model_threshold_window_ui = 0.2923\ntrained_trim0 = 0\n")
    with pytest.raises(SweepError, match="trained_trim1"):
        bench_log(str(folder))


def test_a_window_other_than_the_logged_one_fails(tmp_path):
    window = analyse(at_width(load_figures(FIGURES), 0))["window_ui"]
    folder = model_folder(tmp_path, 0, window + 0.01)
    with pytest.raises(SweepError, match="aligned window"):
        corner_sweep(folder, [0.0], couplings([0.0]))


def test_a_log_without_the_width_code_fails(tmp_path):
    folder = tmp_path / "model"
    folder.mkdir()
    (folder / "command.log").write_text("window_ui = 0.2923\n")
    with pytest.raises(SweepError, match="width_code"):
        bench_log(str(folder))
    with pytest.raises(SweepError, match="cannot be read"):
        bench_log(str(tmp_path / "missing"))
