"""Tests of the ring period line in the model's table"""

import importlib.util
import os

import pytest

from model.analysis import analyse
from model.table import TableError, read_table, write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_tests", os.path.join(ROOT, "tests", "test_model.py"))
model_tests = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_tests)


def figures_with_ring(period):
    figures = model_tests.table_figures()
    figures["ring_period_ps"] = period
    return figures


def test_ring_period_is_written_and_read_back(tmp_path):
    print("ring period of 2987.6 ps written as 2988 after delay_ps and read back")
    figures = figures_with_ring(2987.6)
    path = tmp_path / "table.txt"
    write_table(path, figures, analyse(figures, 30.0))
    lines = path.read_text().splitlines()
    delay = next(index for index, line in enumerate(lines) if line.startswith("delay_ps "))
    assert lines[delay + 1] == "ring_period_ps 2988"
    assert read_table(path)["ring_period_ps"] == 2988


@pytest.mark.parametrize("period", [None, 0, -3000])
def test_figures_without_a_ring_period_write_no_table(tmp_path, period):
    figures = figures_with_ring(period)
    with pytest.raises(TableError, match="ring_period_ps"):
        write_table(tmp_path / "table.txt", figures, analyse(figures, 30.0))
    assert not (tmp_path / "table.txt").exists()


@pytest.mark.parametrize("damage", ["missing", "zero", "text"])
def test_table_without_a_ring_line_fails(tmp_path, damage):
    figures = figures_with_ring(3000)
    path = tmp_path / "table.txt"
    write_table(path, figures, analyse(figures, 30.0))
    text = path.read_text()
    replacement = {"missing": "", "zero": "ring_period_ps 0\n", "text": "ring_period_ps 3e3\n"}[damage]
    path.write_text(text.replace("ring_period_ps 3000\n", replacement))
    with pytest.raises(TableError):
        read_table(path)
