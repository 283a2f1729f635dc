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
    "drift_retrain", "slow_drift_slower", "slow_drift_faster", "word_offsets", "frame_phases", "grant_scan", "slow_copies",
    "margin_scan", "fast_offsets", "bringup", "weak_code", "grant_bringup", "late_clock", "tx_reset_training",
    "tx_reset_trained", "rx_reset", "dead_link_0", "dead_link_1",
]
RESET_CASE = "reset_unknown"
TYPICAL_FIGURES = os.path.join(ROOT, "tests", "cases", "figures_typical.json")
FAST_FIGURES = os.path.join(ROOT, "tests", "cases", "figures_fast.json")
# Comparator offsets put into the fast table. The two large ones leave an untrimmed or wrongly signed
# comparator outside the 10 mV limit, and the two small ones are where a calibration that sees data
# drifts furthest.
FAST_OFFSETS_UV = (11000, -12500, 600, -400)
SLOW_TABLE = os.path.join(ROOT, "tests", "cases", "table_slow.txt")
SLOW_LATE_TABLE = os.path.join(ROOT, "tests", "cases", "table_slow_late.txt")
JOBS = 4
CASE_LINE = re.compile(r"^case (?P<name>\S+) (?P<verdict>PASS|MISS)(?: (?P<text>.*))?$")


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", default=TYPICAL_FIGURES, help="typical block figures the model's table is built from")
    parser.add_argument("--table", help="typical table to use in place of the model's")
    parser.add_argument("--fast-figures", default=FAST_FIGURES, help="fast block figures for the offset case")
    parser.add_argument("--fast-table", help="fast table to use in place of the model's in the offset case")
    parser.add_argument("--slow-table", default=SLOW_TABLE, help="table with three copies of the eye")
    parser.add_argument("--slow-late-table", default=SLOW_LATE_TABLE,
                        help="slow table whose first copy of the eye is cut at code 0")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    parser.add_argument("--case", action="append", help="run only these cases")
    arguments = parser.parse_args()

    cases = arguments.case or CASES + [RESET_CASE]
    unknown = [name for name in cases if name not in CASES + [RESET_CASE]]
    if unknown:
        parser.error("unknown case " + ", ".join(unknown))
    for path in (arguments.table or arguments.figures, arguments.fast_table or arguments.fast_figures, arguments.slow_table,
                 arguments.slow_late_table):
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
        if "fast_offsets" in cases:
            if arguments.fast_table:
                fast_table = arguments.fast_table
            else:
                log(f"writing the model's fast table from {arguments.fast_figures}")
                fast_table = model_table(arguments.fast_figures, folder, "table_fast.txt")
            fast_offset_table = with_offsets(fast_table, FAST_OFFSETS_UV, os.path.join(folder, "table_fast_offsets.txt"))
        else:
            fast_offset_table = ""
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
                       f"+fast_offset_table={fast_offset_table}"]
    log(f"running {len(cases)} cases, {arguments.jobs} at a time, on {table}")
    results = {}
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
    except LogicBenchError as error:
        log(str(error))
        return 1

    failures = sum(not passed for passed in results.values())
    log(f"{len(results)} cases in {time.monotonic() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
