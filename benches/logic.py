#!/usr/bin/env python3
"""Lane logic testbench"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# Append, so that the model package keeps its name ahead of benches/model.py
sys.path.append(os.path.dirname(os.path.abspath(__file__)))

from training import BENCH, ROOT, TESTBENCH, TrainingError, compile_top, rtl_sources, run_image  # noqa: E402

# Longest cases first, so they overlap the rest
CASES = [
    "corner_drift", "range_end_slip", "drift_retrain", "drift_limit", "slow_drift_slower", "slow_drift_faster",
    "word_offsets", "frame_phases", "grant_scan", "slow_copies", "training_time", "earliest_copy",
    "margin_scan", "fast_offsets", "bringup", "widest_threshold", "held_threshold", "cut_copy", "weak_code", "grant_bringup", "late_clock",
    "tx_reset_training", "tx_reset_trained", "rx_reset", "dead_link_0", "dead_link_1",
]
# Cases that miss for a reason given here. They run and print their verdict, but a listed miss does not
# count as a failure, and a listed case that passes is named so that its listing can go.
# Cases that fail and stay in, each with its reason. They are printed and counted, and fail no row.
LISTED_MISSES = {}
RESET_CASE = "reset_unknown"
TYPICAL_FIGURES = os.path.join(ROOT, "tests", "cases", "figures_typical.json")
FAST_FIGURES = os.path.join(ROOT, "tests", "cases", "figures_fast.json")
# Comparator offsets put into the fast table. The two large ones leave an untrimmed or wrongly signed
# comparator outside the 10 mV limit once the threshold at code 0 (about 5 mV) is taken off, and the
# two small ones are where a calibration that sees data drifts furthest.
FAST_OFFSETS_UV = (16000, -12500, 600, -400)
SLOW_TABLE = os.path.join(ROOT, "tests", "cases", "table_slow.txt")
SLOW_LATE_TABLE = os.path.join(ROOT, "tests", "cases", "table_slow_late.txt")
# The model's slow table of run c6_slow, whose first copy of the eye is cut by the line's end alone
SLOW_MODEL_TABLE = os.path.join(ROOT, "tests", "cases", "table_slow_model.txt")
# Folder of the synthetic tables that make_tables.py writes, the drifted ones among them
SYNTHETIC_TABLES = os.path.join(ROOT, "tests", "cases")
SYNTHETIC_NAMES = ("typical", "typical_slower", "slow", "slow_slower", "slow_faster", "slow_uneven", "fast",
                   "fast_slower")
JOBS = 3
CASE_LINE = re.compile(r"^case (?P<name>\S+) (?P<verdict>PASS|MISS)(?: (?P<text>.*))?$")
DRIFT_LINE = re.compile(
    r"^drift_run monitor (?P<monitor>[01]) strobe_before (?P<strobe_before>\d+) slip_before (?P<slip_before>\d+) "
    r"strobe_after (?P<strobe_after>\d+) slip_after (?P<slip_after>\d+) retrains (?P<retrains>\d+) "
    r"words (?P<words>\d+) word_errors (?P<word_errors>\d+) checker_before (?P<checker_before>\d+) "
    r"checker_after (?P<checker_after>\d+)$")
UNUSABLE_LINE = re.compile(r"^logic_tb: table (?P<path>\S+) unusable: (?P<reason>.*)$")

# Records for plots, with the rows each must hold
MARGIN_SCAN = "margin_scan.csv"
MARGIN_HEADER = "strobe_code,thr_code,error_class"
MARGIN_FIRST = re.compile(r"^# trained strobe (?P<strobe>\d+) thr (?P<thr>\d+)$")
MARGIN_CELLS = 128
TRAINING_TRACE = "training_trace.csv"
TRACE_HEADER = "time_us,step,strobe,thr,trim0,trim1,trim2,trim3"


class LogicBenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def parse_case(output, name):
    """Return (passed, text) of the one verdict line that a case must print."""
    verdicts = [line for line in output.splitlines() if line.startswith("case ")]
    if len(verdicts) != 1:
        raise LogicBenchError(f"case {name} printed {len(verdicts)} verdict lines")
    match = CASE_LINE.match(verdicts[0].strip())
    if not match or match.group("name") != name:
        raise LogicBenchError(f"case {name} printed an unreadable verdict: {verdicts[0]}")
    return match.group("verdict") == "PASS", match.group("text") or ""


def model_table(figures, folder, name="table_typical.txt"):
    """Write the model's table from block figures into the run folder and return its path."""
    path = os.path.join(folder, name)
    command = [sys.executable, "-m", "model", os.path.abspath(figures), "--table", path]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, name.replace(".txt", ".log")), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(path):
        raise LogicBenchError(f"the model could not write a table from {figures}:\n{result.stdout}{result.stderr}")
    return path


def with_offsets(path, offsets, copy):
    """Write a copy of a table with its offset_uv line replaced and return the copy's path."""
    lines = open(path).read().splitlines()
    rows = [index for index, line in enumerate(lines) if line.split()[:1] == ["offset_uv"]]
    if len(rows) != 1:
        raise LogicBenchError(f"{path} holds {len(rows)} offset_uv lines, not one")
    lines[rows[0]] = "offset_uv " + " ".join(str(value) for value in offsets)
    with open(copy, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return copy


def read_record(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise LogicBenchError(f"record {path} cannot be read: {error}") from None


def integers(path, number, line, count):
    fields = line.split(",")
    try:
        values = [int(field) for field in fields]
    except ValueError:
        values = []
    if len(values) != count:
        raise LogicBenchError(f"{path} line {number}: {line!r} is not {count} integers")
    return values


def check_margin_scan(path):
    """Return the trained point and the (strobe, thr, class) cells of a margin scan record."""
    lines = read_record(path)
    first = MARGIN_FIRST.match(lines[0]) if lines else None
    if not first:
        raise LogicBenchError(f"{path} does not begin with '# trained strobe S thr T'")
    if len(lines) < 2 or lines[1] != MARGIN_HEADER:
        raise LogicBenchError(f"{path} has no header line {MARGIN_HEADER}")
    cells = [integers(path, number + 3, line, 3) for number, line in enumerate(lines[2:])]
    if len(cells) != MARGIN_CELLS:
        raise LogicBenchError(f"{path} holds {len(cells)} cells, not {MARGIN_CELLS}")
    for strobe, thr, error_class in cells:
        if not (0 <= strobe <= 63 and 0 <= thr <= 31 and 0 <= error_class <= 3):
            raise LogicBenchError(f"{path} holds a cell out of range: {strobe},{thr},{error_class}")
    return (int(first.group("strobe")), int(first.group("thr"))), cells


def check_training_trace(path):
    """Return the rows of a training trace record as (time_us, step, strobe, thr, trims)."""
    lines = read_record(path)
    if not lines or lines[0] != TRACE_HEADER:
        raise LogicBenchError(f"{path} has no header line {TRACE_HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            time_us = float(fields[0])
        except ValueError:
            raise LogicBenchError(f"{path} line {number}: time {fields[0]!r} is not a number") from None
        step, strobe, thr, *trims = integers(path, number, ",".join(fields[1:]), 7)
        if rows and time_us < rows[-1][0]:
            raise LogicBenchError(f"{path} line {number}: time runs backwards")
        if not (time_us >= 0 and 0 <= step <= 10 and 0 <= strobe <= 63 and 0 <= thr <= 31
                and all(-15 <= trim <= 15 for trim in trims)):
            raise LogicBenchError(f"{path} line {number}: {line!r} is out of range")
        rows.append((time_us, step, strobe, thr, trims))
    if len(rows) < 2:
        raise LogicBenchError(f"{path} holds {len(rows)} rows, not a bring-up")
    return rows


def parse_drift_run(output):
    """Return the fields of the one drift_run line, or raise with the testbench's reason."""
    for line in output.splitlines():
        unusable = UNUSABLE_LINE.match(line.strip())
        if unusable:
            raise LogicBenchError(f"table {unusable.group('path')} cannot be used: {unusable.group('reason')}")
    lines = [line.strip() for line in output.splitlines() if line.startswith("drift_run ")]
    if len(lines) != 1:
        raise LogicBenchError(f"the drift run printed {len(lines)} result lines:\n" + "\n".join(output.splitlines()[-5:]))
    match = DRIFT_LINE.match(lines[0])
    if not match:
        raise LogicBenchError(f"unreadable drift run line: {lines[0]}")
    return {key: int(value) for key, value in match.groupdict().items()}


def run_case(image, name, arguments, folder):
    start = time.monotonic()
    try:
        output = run_image(image, [f"+case={name}"] + arguments)
    except TrainingError as error:
        raise LogicBenchError(f"case {name}: {error}") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    passed, text = parse_case(output, name)
    return name, passed, text, time.monotonic() - start


def drift_run(train_table, run_table, folder, jobs):
    """Train on one table, move to another during traffic with the drift monitor off and on, and print both."""
    for path in (train_table, run_table):
        if not os.path.isfile(path):
            raise LogicBenchError(f"table {path} not found")
    log(f"compiling rtl/*.sv and the testbench in {folder}")
    try:
        image = compile_top("logic_tb", rtl_sources() + TESTBENCH, folder)
    except TrainingError as error:
        raise LogicBenchError(str(error)) from None
    arguments = [f"+train_table={os.path.abspath(train_table)}", f"+run_table={os.path.abspath(run_table)}"]

    def run(monitor):
        log(f"drift run with the drift monitor {'on' if monitor else 'off'}")
        try:
            output = run_image(image, ["+case=drift_run", f"+monitor={monitor}"] + arguments)
        except TrainingError as error:
            raise LogicBenchError(str(error)) from None
        with open(os.path.join(folder, f"drift_run_monitor{monitor}.log"), "w") as handle:
            handle.write(output)
        if "drift_run failed" in output:
            raise LogicBenchError(next(line for line in output.splitlines() if line.startswith("drift_run failed")))
        return parse_drift_run(output)

    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        off, on = pool.map(run, (0, 1))
    for name, result in (("without_retrain", off), ("with_retrain", on)):
        print(f"errors_{name} = {result['word_errors']}")
        if result["checker_after"] == 255:
            print(f"checker_errors_{name} = 255 (saturated, {result['checker_before']} before the count)")
        else:
            print(f"checker_errors_{name} = {result['checker_after'] - result['checker_before']}")
        print(f"retrains_{name} = {result['retrains']}")
        print(f"strobe_{name} = {result['strobe_before']} -> {result['strobe_after']}, "
              f"slip {result['slip_before']} -> {result['slip_after']}")
    log(f"errors counted over {on['words']} words from {train_table} moved to {run_table}")
    return off, on


def check_records(folder, cases):
    """Fail unless the bring-up and margin scan cases left their records in the run folder."""
    if "bringup" in cases:
        rows = check_training_trace(os.path.join(folder, TRAINING_TRACE))
        log(f"{TRAINING_TRACE}: {len(rows)} rows over {rows[-1][0]:.1f} us")
    if "margin_scan" in cases:
        (strobe, thr), cells = check_margin_scan(os.path.join(folder, MARGIN_SCAN))
        log(f"{MARGIN_SCAN}: {len(cells)} cells around strobe {strobe} thr {thr}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", default=TYPICAL_FIGURES, help="typical block figures the model's table is built from")
    parser.add_argument("--table", help="typical table to use in place of the model's")
    parser.add_argument("--fast-figures", default=FAST_FIGURES,
                        help="fast block figures for the offset and corner drift cases")
    parser.add_argument("--fast-table", help="fast table to use in place of the model's")
    parser.add_argument("--slow-table", default=SLOW_TABLE, help="table with three copies of the eye")
    parser.add_argument("--slow-late-table", default=SLOW_LATE_TABLE,
                        help="slow table whose first copy of the eye is cut at code 0")
    parser.add_argument("--slow-model-table", default=SLOW_MODEL_TABLE,
                        help="model's slow table whose first copy of the eye is cut at code 0 alone")
    parser.add_argument("--synthetic-tables", default=SYNTHETIC_TABLES,
                        help="folder of make_tables.py's tables for the drift cases")
    parser.add_argument("--drift-run", nargs=2, metavar=("TRAIN_TABLE", "RUN_TABLE"),
                        help="only train on one table and move to the other with the drift monitor off and on")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    parser.add_argument("--case", action="append", help="run only these cases")
    arguments = parser.parse_args()

    if arguments.drift_run:
        folder = os.path.abspath(arguments.out)
        os.makedirs(folder, exist_ok=True)
        try:
            drift_run(*arguments.drift_run, folder, arguments.jobs)
        except LogicBenchError as error:
            log(str(error))
            return 1
        return 0

    cases = arguments.case or CASES + [RESET_CASE]
    unknown = [name for name in cases if name not in CASES + [RESET_CASE]]
    if unknown:
        parser.error("unknown case " + ", ".join(unknown))
    synthetic = [os.path.join(arguments.synthetic_tables, f"table_{name}.txt") for name in SYNTHETIC_NAMES]
    for path in [arguments.table or arguments.figures, arguments.fast_table or arguments.fast_figures, arguments.slow_table,
                 arguments.slow_late_table, arguments.slow_model_table] + synthetic:
        if not os.path.isfile(path):
            log(f"{path} not found")
            return 1

    start = time.monotonic()
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)
    try:
        # Build the typical table from the block figures
        if arguments.table:
            table = arguments.table
        else:
            log(f"writing the model's typical table from {arguments.figures}")
            table = model_table(arguments.figures, folder)
        fast_table = fast_offset_table = ""
        if {"fast_offsets", "corner_drift", "training_time", "held_threshold"} & set(cases):
            if arguments.fast_table:
                fast_table = arguments.fast_table
            else:
                log(f"writing the model's fast table from {arguments.fast_figures}")
                fast_table = model_table(arguments.fast_figures, folder, "table_fast.txt")
        if "fast_offsets" in cases:
            fast_offset_table = with_offsets(fast_table, FAST_OFFSETS_UV, os.path.join(folder, "table_fast_offsets.txt"))
        log(f"compiling rtl/*.sv and the testbench in {folder}")
        sources = rtl_sources()
        image = compile_top("logic_tb", sources + TESTBENCH, folder)
        reset_image = compile_top("reset_tb", sources + [os.path.join(BENCH, "reset_tb.sv")], folder)
    except (TrainingError, LogicBenchError) as error:
        log(str(error))
        return 1

    table_arguments = [f"+table={os.path.abspath(table)}",
                       f"+slow_table={os.path.abspath(arguments.slow_table)}",
                       f"+slow_late_table={os.path.abspath(arguments.slow_late_table)}",
                       f"+slow_model_table={os.path.abspath(arguments.slow_model_table)}",
                       f"+fast_offset_table={fast_offset_table}",
                       f"+fast_table={os.path.abspath(fast_table) if fast_table else ''}",
                       f"+cases={os.path.abspath(arguments.synthetic_tables)}",
                       f"+records={folder}"]
    log(f"running {len(cases)} cases, {arguments.jobs} at a time, on {table}")
    results = {}
    listed = []
    try:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = []
            for name in cases:
                if name == RESET_CASE:
                    futures.append(pool.submit(run_case, reset_image, name, [], folder))
                else:
                    futures.append(pool.submit(run_case, image, name, table_arguments, folder))
            for future in futures:
                name, passed, text, seconds = future.result()
                results[name] = passed
                log(f"{name} done in {seconds:.0f} s")
                print(f"case {name} {'PASS' if passed else 'MISS'} {text}", flush=True)
                if name in LISTED_MISSES:
                    if passed:
                        log(f"{name} passed, so its listed miss can go")
                    else:
                        listed.append(name)
                        log(f"{name} is a listed miss: {LISTED_MISSES[name]}")
    except LogicBenchError as error:
        log(str(error))
        return 1

    # Check the records for plots
    try:
        check_records(folder, cases)
    except LogicBenchError as error:
        log(str(error))
        return 1

    failures = sum(not passed for name, passed in results.items() if name not in listed)
    log(f"{len(results)} cases in {time.monotonic() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(listed)}")
    print(f"cases = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
