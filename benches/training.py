#!/usr/bin/env python3
"""Lane logic training runner"""

import argparse
import glob
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic")
TESTBENCH = [os.path.join(BENCH, "lane_standin.sv"), os.path.join(BENCH, "logic_tb.sv")]

TRAINING_LINE = re.compile(
    r"^training trained (?P<trained>[01]) status (?P<status>\d+) cycles (?P<cycles>\d+) strobe (?P<strobe>\d+) "
    r"thr (?P<thr>\d+) trims (?P<trims>\d+ \d+ \d+ \d+) slip (?P<slip>\d+) tx_code (?P<tx_code>\d+) "
    r"tx_width (?P<tx_width>\d+)$")


class TrainingError(RuntimeError):
    pass


def log(message):
    print(f"training: {message}", flush=True)


def rtl_sources():
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise TrainingError("no RTL in rtl/*.sv")
    return sources


def compile_top(top, sources, folder):
    """Compile one testbench top with Icarus and return the path of its image."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", image] + sources
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise TrainingError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def run_image(image, arguments):
    """Run a compiled testbench and return its output; a failed run raises."""
    result = subprocess.run(["vvp", "-n", image] + arguments, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise TrainingError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def check_registers(registers):
    """Return the register writes as (address, value) pairs, refusing any out of range."""
    pairs = []
    for address, value in (registers or {}).items():
        if not isinstance(address, int) or not isinstance(value, int):
            raise TrainingError(f"register {address!r} = {value!r} is not a pair of integers")
        if not 0 <= address <= 0x7F or not 0 <= value <= 0xFF:
            raise TrainingError(f"register 0x{address:x} = {value} is out of range")
        pairs.append((address, value))
    return pairs


def parse_training(output):
    """Read the trained codes from the testbench's output; exactly one training line must be there."""
    lines = [line for line in output.splitlines() if line.startswith("training ")]
    if len(lines) != 1:
        detail = "\n".join(output.splitlines()[-5:])
        raise TrainingError(f"expected one training line, found {len(lines)}:\n{detail}")
    match = TRAINING_LINE.match(lines[0].strip())
    if not match:
        raise TrainingError(f"unreadable training line: {lines[0]}")
    fields = match.groupdict()
    return {
        "trained": fields["trained"] == "1",
        "status": int(fields["status"]),
        "cycles": int(fields["cycles"]),
        "strobe": int(fields["strobe"]),
        "thr": int(fields["thr"]),
        "trims": [int(value) for value in fields["trims"].split()],
        "slip": int(fields["slip"]),
        "tx_code": int(fields["tx_code"]),
        "tx_width": int(fields["tx_width"]),
    }


def train(table_path, folder, registers=None):
    """Bring the lane up against one table and return the trained codes and the cycle count."""
    table_path = os.path.abspath(table_path)
    if not os.path.isfile(table_path):
        raise TrainingError(f"table {table_path} not found")
    pairs = check_registers(registers)
    folder = os.path.abspath(folder)
    image = compile_top("logic_tb", rtl_sources() + TESTBENCH, folder)

    register_path = os.path.join(folder, "registers.txt")
    with open(register_path, "w") as handle:
        for address, value in pairs:
            handle.write(f"{address} {value}\n")

    output = run_image(image, ["+case=training", f"+table={table_path}", f"+registers={register_path}"])
    with open(os.path.join(folder, "training.log"), "w") as handle:
        handle.write(output)
    return parse_training(output)


def main():
    parser = argparse.ArgumentParser(description="Train the lane logic against one table")
    parser.add_argument("table")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "training"))
    parser.add_argument("--register", action="append", default=[], metavar="ADDRESS=VALUE",
                        help="register written before training, for example 0x05=40")
    arguments = parser.parse_args()
    registers = {}
    for item in arguments.register:
        try:
            address, value = item.split("=")
            registers[int(address, 0)] = int(value, 0)
        except ValueError:
            parser.error(f"register {item!r} is not ADDRESS=VALUE")
    try:
        log(f"training against {arguments.table}")
        result = train(arguments.table, arguments.out, registers)
    except TrainingError as error:
        print(f"training: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
