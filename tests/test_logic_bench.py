"""Tests of the logic testbench's runner, training runner and synthetic tables"""

import importlib.util
import itertools
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


training = load("training", "benches/training.py")
logic = load("logic", "benches/logic.py")
tables = load("make_tables", "benches/logic/make_tables.py")

TYPICAL = os.path.join(ROOT, "tests", "cases", "table_typical.txt")
TRAINING_OUTPUT = """logic_tb: case training
training trained 1 status 1 cycles 4019 strobe 19 thr 10 trims 16 0 17 1 slip 5 tx_code 7 tx_width 2
"""


# Case verdicts
def test_case_verdicts_are_read():
    assert logic.parse_case("logic_tb: case x\ncase bringup PASS strobe 19\n", "bringup") == (True, "strobe 19")
    assert logic.parse_case("case weak_code MISS trained at tx_code 1\n", "weak_code") == (
        False, "trained at tx_code 1")


def test_missing_verdict_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case("logic_tb: table tests/cases/table_typical.txt unusable: no end line\n", "bringup")


def test_two_verdicts_fail():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case("case bringup PASS a\ncase bringup MISS b\n", "bringup")


def test_garbled_verdict_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case("case bringup PASSED\n", "bringup")
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case("case rx_reset PASS retrained\n", "bringup")


# Training line
def test_training_line_is_read():
    result = training.parse_training(TRAINING_OUTPUT)
    assert result == {"trained": True, "status": 1, "cycles": 4019, "strobe": 19, "thr": 10,
                      "trims": [16, 0, 17, 1], "slip": 5, "tx_code": 7, "tx_width": 2}


def test_garbled_training_line_fails():
    with pytest.raises(training.TrainingError):
        training.parse_training(TRAINING_OUTPUT.replace("strobe 19", "strobe x"))
    with pytest.raises(training.TrainingError):
        training.parse_training(TRAINING_OUTPUT.replace("trims 16 0 17 1", "trims 16 0 17"))
    with pytest.raises(training.TrainingError):
        training.parse_training("logic_tb: case training\n")


def test_registers_out_of_range_fail():
    assert training.check_registers({4: 5, 5: 40}) == [(4, 5), (5, 40)]
    with pytest.raises(training.TrainingError):
        training.check_registers({0x80: 1})
    with pytest.raises(training.TrainingError):
        training.check_registers({5: 256})
    with pytest.raises(training.TrainingError):
        training.check_registers({"ui_codes": 40})


# Synthetic doublet
def test_doublet_has_its_lobes_where_given():
    shape = tables.TABLES["typical"]
    # Main lobe 250 to 550 ps at 90 mV, return lobe 550 to 950 ps peaking at -90 mV in its middle
    assert tables.doublet(400.0, shape) == pytest.approx(90000.0)
    assert tables.doublet(750.0, shape) == pytest.approx(-90000.0)
    assert tables.doublet(200.0, shape) == pytest.approx(0.0)
    assert tables.doublet(-300.0, shape) == pytest.approx(0.0)
    assert abs(tables.doublet(2000.0, shape)) < 0.05 * 90000.0


def test_typical_cursors_move_with_the_code():
    shape = tables.TABLES["typical"]
    delays = tables.strobe_delays(shape)
    values = tables.cursors(shape, delays)
    # Code 20 samples 400 ps after the transition of the UI before (cursor 1), code 60 about 1200 - 800
    assert delays[0] == 0 and np.all(np.diff(delays) > 0)
    assert 19.0 <= delays[63] / 63 <= 21.0
    assert values[1, 20] == 90000 and abs(values[0, 20]) < 1000
    assert values[0, 60] == 90000 and abs(values[1, 60]) < 5000


def test_slow_range_holds_three_copies():
    shape = tables.TABLES["slow"]
    values = tables.cursors(shape, tables.strobe_delays(shape))
    main = values.max(axis=0)
    holders = {int(np.argmax(values[:, code])) for code in range(64) if main[code] > 0.9 * shape["lobe_uv"]}
    assert holders == {0, 1, 2}


def test_written_table_matches_the_format(tmp_path):
    text = tables.table_text("typical", tables.TABLES["typical"])
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert rows[0] == ["echocoil_table", "2"] and rows[-1] == ["end"]
    assert [row[0] for row in rows[1:12]] == ["corner", "codes", "cursors", "threshold_step_uv", "threshold_zero_uv",
                                              "trim_step_uv", "sigma_uv", "crosstalk_uv", "offset_uv", "delay_ps",
                                              "ring_period_ps"]
    assert rows[5] == ["threshold_zero_uv", str(tables.THRESHOLD_ZERO_UV)]
    assert len(rows[10]) == 65
    assert rows[11] == ["ring_period_ps", "2308"]
    cursor_rows = [row for row in rows if row[0] == "cursor"]
    assert len(cursor_rows) == int(rows[3][1]) and all(len(row) == 66 for row in cursor_rows)


# Training against the stand-in lane
def test_training_finds_the_typical_eye(tmp_path):
    result = training.train(TYPICAL, str(tmp_path), {0x04: 5, 0x05: 40})
    assert result["trained"] and result["status"] & 0x0F == 1
    # The synthetic typical eye is open from code 14 to 25 at the trained threshold
    assert 17 <= result["strobe"] <= 22
    assert 5 <= result["thr"] <= 15
    assert 0 < result["cycles"] <= 7812


def drop_last_value(text, keyword):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(keyword))
    lines[index] = lines[index].rsplit(" ", 1)[0]
    return "\n".join(lines) + "\n"


GARBLED = {
    "cursor out of order": lambda text: text.replace("cursor 3 ", "cursor 9 "),
    "short cursor line": lambda text: drop_last_value(text, "cursor 3 "),
    "short delay line": lambda text: drop_last_value(text, "delay_ps "),
    "missing sigma": lambda text: text.replace("sigma_uv 1500\n", ""),
    "unknown keyword": lambda text: text.replace("crosstalk_uv", "crosstalk_mv"),
    "value not a number": lambda text: text.replace("threshold_step_uv 4400", "threshold_step_uv x4400"),
    "no end": lambda text: text.replace("\nend\n", "\n"),
    "no ring period": lambda text: text.replace("ring_period_ps 2308\n", ""),
    "ring period zero": lambda text: text.replace("ring_period_ps 2308", "ring_period_ps 0"),
    "format 1": lambda text: text.replace("echocoil_table 2", "echocoil_table 1").replace("threshold_zero_uv 5000\n", ""),
    "no threshold at code 0": lambda text: text.replace("threshold_zero_uv 5000\n", ""),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, name):
    text = open(TYPICAL).read()
    changed = GARBLED[name](text)
    assert changed != text
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(changed)
    with pytest.raises(training.TrainingError):
        training.train(str(garbled), str(tmp_path / "run"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        training.train(str(tmp_path / "none.txt"), str(tmp_path / "run"))


# Lane stand-in against known answers
STEP_CURSORS = (50000, -20000, 7000)
STEP_OFFSETS = (3000, -3000, 0, 0)
STEP_RING_PS = 3001
STEP_ZERO_UV = 500


# A falling response unlike the negated rising one, so a swapped or negated line shows
STEP_FALLS = (-40000, 25000, -6000)


def step_table(falls=None):
    lines = ["echocoil_table 2", "corner 9", "codes 64", f"cursors {len(STEP_CURSORS)}", "threshold_step_uv 4400",
             f"threshold_zero_uv {STEP_ZERO_UV}", "trim_step_uv 2000", "sigma_uv 0", "crosstalk_uv 0",
             "offset_uv " + " ".join(map(str, STEP_OFFSETS)), "delay_ps " + " ".join(str(10 * c) for c in range(64)),
             f"ring_period_ps {STEP_RING_PS}"]
    lines += [f"cursor {k} " + " ".join([str(value)] * 64) for k, value in enumerate(STEP_CURSORS)]
    if falls:
        lines += [f"fall {k} " + " ".join([str(value)] * 64) for k, value in enumerate(falls)]
    return "\n".join(lines + ["end"]) + "\n"


def run_standin(folder, text):
    (folder / "steps.txt").write_text(text)
    sources = [os.path.join(training.BENCH, name) for name in ("lane_standin.sv", "standin_tb.sv")]
    image = training.compile_top("standin_tb", sources, str(folder))
    output = training.run_image(image, [f"+table={folder / 'steps.txt'}", f"+typical={TYPICAL}"])
    return output


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    output = run_standin(tmp_path_factory.mktemp("standin"), step_table())
    assert "standin: done" in output
    return [line.split()[1:] for line in output.splitlines() if line.startswith("standin: ")]


@pytest.fixture(scope="module")
def standin_fall(tmp_path_factory):
    output = run_standin(tmp_path_factory.mktemp("standin_fall"), step_table(STEP_FALLS))
    assert "standin: done" in output
    return [line.split()[1:] for line in output.splitlines() if line.startswith("standin: ")]


def standin_rows(rows, kind):
    return [row for row in rows if row[0] == kind]


def test_standin_superposes_transitions_with_their_sign(standin):
    inputs = {int(row[3]): [float(value) for value in row[4:]] for row in standin_rows(standin, "input")}
    rising = list(STEP_CURSORS) + [0.0]
    assert inputs[40] == pytest.approx(rising)
    assert inputs[80] == pytest.approx([-value for value in rising])
    # tx_code 3 of 7 scales the table
    assert inputs[120] == pytest.approx([value * 3 / 7 for value in rising], abs=1.0)
    # A framing offset of 2 UI delays the falling edge sent at bit 160 and the rising one at 200
    assert inputs[160] == pytest.approx([0.0, 0.0, -50000.0, 20000.0])
    assert inputs[202] == pytest.approx(rising)


def test_standin_takes_the_falling_response_from_its_lines(standin_fall):
    print("stand-in with fall lines: rising from the cursor lines, falling from the fall lines")
    inputs = {int(row[3]): [float(value) for value in row[4:]] for row in standin_rows(standin_fall, "input")}
    assert inputs[40] == pytest.approx(list(STEP_CURSORS) + [0.0])
    assert inputs[80] == pytest.approx(list(STEP_FALLS) + [0.0])
    assert inputs[160] == pytest.approx([0.0, 0.0, STEP_FALLS[0], STEP_FALLS[1]])


@pytest.mark.parametrize("damage", ["fall out of order", "fall line missing", "short fall line", "fall before cursor"])
def test_garbled_fall_lines_fail(tmp_path, damage):
    text = step_table(STEP_FALLS)
    lines = text.splitlines()
    first_fall = next(i for i, line in enumerate(lines) if line.startswith("fall "))
    if damage == "fall out of order":
        lines[first_fall] = lines[first_fall].replace("fall 0 ", "fall 1 ", 1)
    elif damage == "fall line missing":
        del lines[first_fall + 2]
    elif damage == "short fall line":
        lines[first_fall + 1] = lines[first_fall + 1].rsplit(" ", 1)[0]
    else:
        lines.insert(first_fall - 3, lines.pop(first_fall))
    output = run_standin(tmp_path, "\n".join(lines) + "\n")
    assert "standin: table unusable" in output and "standin: done" not in output


def test_standin_trims_are_sign_magnitude(standin):
    decisions = {(int(row[1]), int(row[3], 16), int(row[5])): int(row[7]) for row in standin_rows(standin, "decision")}
    trim_uv = {0x00: 0, 0x11: -2000, 0x12: -4000, 0x10: 0, 0x02: 4000, 0x01: 2000}
    assert len(decisions) == 9
    for (comparator, trim, thr), decided in decisions.items():
        level = STEP_OFFSETS[comparator] + trim_uv[trim] - STEP_ZERO_UV - 4400 * thr
        assert decided == int(level > 0), (comparator, trim, thr)
    assert [row[3] for row in standin_rows(standin, "cal_sel")] == ["1111", "0000"]


def table_rows(path):
    rows = {}
    for line in open(path):
        words = line.split()
        if words and words[0] == "cursor":
            rows[f"cursor {words[1]}"] = [int(value) for value in words[2:]]
        elif words and words[0] not in ("#", "end") and not words[0].startswith("#"):
            rows[words[0]] = [int(value) for value in words[1:]]
    return rows


def typical_margins(thr):
    """Worst noiseless margin of each code over every bit pattern, computed here from the table text itself."""
    rows = table_rows(TYPICAL)
    count = rows["cursors"][0]
    rise = np.array([rows[f"cursor {k}"] for k in range(count)], dtype=float)
    fall = -rise
    level = rows["threshold_zero_uv"][0] + thr * rows["threshold_step_uv"][0]
    crosstalk = rows["crosstalk_uv"][0]
    margins = np.full(64, np.inf)
    set_cursor, reset_cursor = np.argmax(rise, axis=0), np.argmin(fall, axis=0)
    for bits in itertools.product((0, 1), repeat=count + 1):
        # bits[k] is the line after the transition of cursor k, bits[k + 1] before it
        steps = np.array([bits[k] - bits[k + 1] for k in range(count)])
        value = (np.where(steps[:, None] > 0, rise, 0.0) + np.where(steps[:, None] < 0, fall, 0.0)).sum(axis=0)
        for code in range(64):
            after, before = bits[set_cursor[code]], bits[set_cursor[code] + 1]
            if (after, before) == (1, 0):
                margins[code] = min(margins[code], value[code] - crosstalk - level)
            if after == 0:
                margins[code] = min(margins[code], level - value[code] - crosstalk)
            after, before = bits[reset_cursor[code]], bits[reset_cursor[code] + 1]
            if (after, before) == (0, 1):
                margins[code] = min(margins[code], -value[code] - crosstalk - level)
            if after == 1:
                margins[code] = min(margins[code], level + value[code] - crosstalk)
    return margins


def test_standin_eye_matches_the_table(standin):
    margins = {int(row[2]): float(row[6]) for row in standin_rows(standin, "margin")}
    assert len(margins) == 64
    assert np.allclose([margins[code] for code in range(64)], typical_margins(10), atol=1.0)


def test_standin_picks_the_nearest_eye_in_both_orders(standin):
    open_codes = np.nonzero(typical_margins(10) > 0)[0]
    runs = np.split(open_codes, np.nonzero(np.diff(open_codes) > 1)[0] + 1)
    assert len(runs) == 2
    centres = [(run[0] + run[-1]) / 2 for run in runs]
    eyes = {int(row[2]): (float(row[4]), int(row[6])) for row in standin_rows(standin, "eye")}
    assert eyes[5] == (centres[0], len(runs[0]))
    assert eyes[60] == (centres[1], len(runs[1]))
    assert eyes[40] == (centres[1], len(runs[1]))


def test_standin_noise_has_the_table_sigma(standin):
    row = standin_rows(standin, "noise")[0]
    assert abs(float(row[2])) < 100.0
    assert float(row[4]) == pytest.approx(1500.0, rel=0.05)


# Fast table with comparator offsets
def test_offsets_replace_the_offset_line(tmp_path):
    print("offset copy: only the offset_uv line changes")
    copy = logic.with_offsets(TYPICAL, (11000, -12500, 600, -400), str(tmp_path / "offsets.txt"))
    before = open(TYPICAL).read().splitlines()
    after = open(copy).read().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][1] == "offset_uv 11000 -12500 600 -400"
    assert changed[0][0].split()[0] == "offset_uv"


@pytest.mark.parametrize("damage", ["no offset line", "two offset lines"])
def test_offsets_need_exactly_one_offset_line(tmp_path, damage):
    lines = open(TYPICAL).read().splitlines()
    row = next(i for i, line in enumerate(lines) if line.startswith("offset_uv"))
    if damage == "no offset line":
        del lines[row]
    else:
        lines.insert(row, lines[row])
    damaged = tmp_path / "damaged.txt"
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.LogicBenchError):
        logic.with_offsets(str(damaged), (1, 2, 3, 4), str(tmp_path / "copy.txt"))


def test_offsets_of_a_missing_table_fail(tmp_path):
    with pytest.raises(OSError):
        logic.with_offsets(str(tmp_path / "none.txt"), (1, 2, 3, 4), str(tmp_path / "copy.txt"))


def test_offset_case_runs_in_the_bench():
    assert "fast_offsets" in logic.CASES


def test_drift_and_grant_cases_run_in_the_bench():
    print("bench cases: slow-table drifts past half a UI, grant held low in bring-up and in a scan")
    for name in ("slow_drift_slower", "slow_drift_faster", "grant_bringup", "grant_scan"):
        assert name in logic.CASES
    assert len(set(logic.CASES)) == len(logic.CASES)


def test_standin_runs_the_ring_at_each_table_period(standin):
    print("ring at the step table's 3001 ps, then at the typical table's 2308 ps, low once disabled")
    rows = standin_rows(standin, "ring")
    assert len(rows) == 2
    # An odd period splits into 1500 ps low and 1501 ps high
    assert [float(row[2]) for row in rows] == [STEP_RING_PS, 2308.0]
    assert [float(row[4]) for row in rows] == [STEP_RING_PS - STEP_RING_PS // 2, 2308.0 / 2]
    assert [row[6] for row in rows] == ["0", "0"]


# Drifted synthetic tables
@pytest.mark.parametrize("name", sorted(tables.DRIFTS))
def test_drift_scales_the_step_and_the_ring_together(name):
    base, factor = tables.DRIFTS[name]
    shape = tables.drifted(base, factor)
    original = tables.TABLES[base]
    assert shape["step_ps"] == pytest.approx(original["step_ps"] * factor)
    assert tables.ring_period(shape) == pytest.approx(tables.ring_period(original) * factor, abs=1)
    # A slower path samples later at every code, by the factor less one times path and delay
    moved = shape["reference_ps"] - original["reference_ps"]
    assert moved == pytest.approx((factor - 1.0) * tables.PATH_PS[base])
    assert (moved > 0) == (factor > 1)


def test_ring_period_follows_the_step_from_its_basis():
    assert tables.ring_period({"step_ps": 26.0}) == 3000
    assert tables.ring_period({"step_ps": 13.0}) == 1500
    assert tables.ring_period(tables.TABLES["slow"]) == 4269


def test_drifted_tables_are_the_ones_written():
    for name in list(tables.TABLES) + list(tables.DRIFTS):
        path = os.path.join(ROOT, "tests", "cases", f"table_{name}.txt")
        shape = tables.drifted(*tables.DRIFTS[name]) if name in tables.DRIFTS else tables.TABLES[name]
        assert open(path).read() == tables.table_text(name, shape), f"{path} is stale, run make_tables.py"


def test_drift_cases_name_tables_that_exist():
    print("every synthetic table of the drift cases is in tests/cases")
    for name in logic.SYNTHETIC_NAMES:
        assert os.path.isfile(os.path.join(logic.SYNTHETIC_TABLES, f"table_{name}.txt"))
    for name in ("corner_drift", "range_end_slip", "drift_retrain", "drift_limit"):
        assert name in logic.CASES


# Records for plots
def margin_text(cells=128, first="# trained strobe 26 thr 9", header=logic.MARGIN_HEADER, error_class=None):
    rows = [first, header]
    for index in range(cells):
        value = error_class if error_class is not None and index == 5 else index % 4
        rows.append(f"{10 + 2 * (index % 16)},{1 + 2 * (index // 16)},{value}")
    return "\n".join(rows) + "\n"


def test_margin_scan_record_is_read(tmp_path):
    path = tmp_path / "margin_scan.csv"
    path.write_text(margin_text())
    trained, cells = logic.check_margin_scan(str(path))
    assert trained == (26, 9)
    assert len(cells) == 128 and cells[0] == [10, 1, 0] and cells[127] == [40, 15, 3]


@pytest.mark.parametrize("damage", ["127 cells", "129 cells", "no first line", "no header", "class 4", "text"])
def test_garbled_margin_scan_record_fails(tmp_path, damage):
    text = {
        "127 cells": margin_text(cells=127),
        "129 cells": margin_text(cells=129),
        "no first line": margin_text(first="# trained strobe 26"),
        "no header": margin_text(header="strobe,thr,class"),
        "class 4": margin_text(error_class=4),
        "text": margin_text().replace("12,1,1", "12,1,x"),
    }[damage]
    path = tmp_path / "margin_scan.csv"
    path.write_text(text)
    with pytest.raises(logic.LogicBenchError):
        logic.check_margin_scan(str(path))


def test_missing_records_fail(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.check_margin_scan(str(tmp_path / "margin_scan.csv"))
    with pytest.raises(logic.LogicBenchError):
        logic.check_training_trace(str(tmp_path / "training_trace.csv"))
    with pytest.raises(logic.LogicBenchError):
        logic.check_records(str(tmp_path), ["bringup"])


TRACE = logic.TRACE_HEADER + "\n0.0032,0,0,0,0,0,0,0\n0.4448,1,0,0,-8,0,0,0\n12.5,8,26,9,-3,1,15,-15\n"


def test_training_trace_record_is_read(tmp_path):
    path = tmp_path / "training_trace.csv"
    path.write_text(TRACE)
    rows = logic.check_training_trace(str(path))
    assert rows[1] == (0.4448, 1, 0, 0, [-8, 0, 0, 0])
    assert rows[2] == (12.5, 8, 26, 9, [-3, 1, 15, -15])


@pytest.mark.parametrize("damage", ["no header", "time backwards", "one row", "trim out of range", "short row"])
def test_garbled_training_trace_fails(tmp_path, damage):
    text = {
        "no header": TRACE.replace("time_us,", "time,"),
        "time backwards": TRACE.replace("12.5,", "0.1,"),
        "one row": "\n".join(TRACE.splitlines()[:2]) + "\n",
        "trim out of range": TRACE.replace("-15\n", "-16\n"),
        "short row": TRACE.replace(",-8,0,0,0", ",-8,0,0"),
    }[damage]
    path = tmp_path / "training_trace.csv"
    path.write_text(text)
    with pytest.raises(logic.LogicBenchError):
        logic.check_training_trace(str(path))


# Drift run
DRIFT_OUTPUT = ("logic_tb: case drift_run\n"
                "drift_run monitor 0 strobe_before 26 slip_before 1 strobe_after 26 slip_after 1 retrains 0 words 4096 "
                "word_errors 3817 checker_before 0 checker_after 255\n")


def test_drift_run_line_is_read():
    result = logic.parse_drift_run(DRIFT_OUTPUT)
    assert result["monitor"] == 0 and result["word_errors"] == 3817 and result["retrains"] == 0
    assert (result["strobe_before"], result["strobe_after"], result["checker_after"]) == (26, 26, 255)


def test_drift_run_fails_with_the_table_reason():
    output = "logic_tb: table /x/run.txt unusable: ring_period_ps missing or not a period\n"
    with pytest.raises(logic.LogicBenchError, match="ring_period_ps missing"):
        logic.parse_drift_run(output)
    with pytest.raises(logic.LogicBenchError):
        logic.parse_drift_run(DRIFT_OUTPUT.replace("retrains 0", "retrains x"))
    with pytest.raises(logic.LogicBenchError):
        logic.parse_drift_run("logic_tb: case drift_run\n")


def test_drift_run_of_a_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError, match="not found"):
        logic.drift_run(TYPICAL, str(tmp_path / "none.txt"), str(tmp_path), 2)


# Threshold and copy training
def test_training_cases_run_in_the_bench():
    print("bench cases: held-span threshold, earliest copy, training time on each corner's table")
    for name in ("widest_threshold", "held_threshold", "earliest_copy", "cut_copy", "training_time"):
        assert name in logic.CASES
    assert "slow_uneven" in logic.SYNTHETIC_NAMES


def test_listed_misses_name_cases_with_reasons():
    for name, reason in logic.LISTED_MISSES.items():
        assert name in logic.CASES and len(reason.split()) >= 5


def test_uneven_strobe_steps_fall_across_the_range():
    print("uneven slow line: first step about 1.3 times the mean, last about 0.7 times")
    shape = tables.TABLES["slow_uneven"]
    steps = np.diff(tables.strobe_delays(shape))
    mean = tables.strobe_delays(shape)[-1] / (tables.CODES - 1)
    assert steps[0] / mean == pytest.approx(1.3, abs=0.05)
    assert steps[-1] / mean == pytest.approx(0.7, abs=0.05)
