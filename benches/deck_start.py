#!/usr/bin/env python3
"""Model decks' start on the packaged supplies"""

import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import time

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
if BENCHES not in sys.path:
    sys.path.append(BENCHES)

import model_decks as decks  # noqa: E402
from lane import LaneError, environment, write_spiceinit  # noqa: E402

CONFIG = os.path.join("signoff", "echocoil.toml")
BENCH = "deck_start"
ENV_NAME = "deck_start_env.json"
CORNERS = ("slow", "fast")
PITCHES_UM = (450, 590)
WIDTH_CODES = tuple(range(4))
STROBE_CODES = tuple(range(64))
WORKERS = 3
# The whole sweep is held to about 150 CPU minutes. Past that every strobe code runs at the lane's own pitch
# and every fourth one at the others.
CPU_BUDGET_S = 150 * 60
REDUCED_STRIDE = 4
# Subcircuits that the two decks instantiate
NEEDED_CELLS = ("pulse_generator", "hbridge", "clock_pulse_generator", "clock_hbridge", "termination",
                "clock_receiver", "strobe_line", "clock_buffers", "rx_frontend", "decoupling")
# ngspice's line for a transient that lost its time step, and the time and node that it names
STOP = re.compile(r"^.*timestep too small.*$", re.I | re.M)
STOP_TIME = re.compile(r"\btime\s*=\s*([-+0-9.eE]+)")
STOP_NODE = re.compile(r"trouble with node\s*\"?([^\s\"]+)")


class StartError(RuntimeError):
    pass


def log(message):
    print(f"deck_start: {message}", flush=True)


# Corner record, run by signoff
def record():
    """Write the corner's header, netlist and supplies where the sweep finds them."""
    env = environment()
    with open(env["netlist"]) as handle:
        text = handle.read()
    missing = [cell for cell in NEEDED_CELLS if not re.search(rf"^\.subckt\s+{cell}\b", text, re.M | re.I)]
    if missing:
        raise StartError(f"{env['netlist']} lacks " + ", ".join(missing))
    with open(os.path.join(env["dir"], ENV_NAME), "w") as handle:
        json.dump(env, handle, indent=1)
    print(f"deck_start_recorded_{env['corner']} = 1", flush=True)


def corner_environments(out, corners):
    """Each corner's header and netlist from one signoff run of the record step."""
    folder = os.path.join(out, "signoff")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "-j", "1", "--out", folder]
    log(" ".join(command))
    status = subprocess.call(command, cwd=ROOT)
    found = {}
    for corner in corners:
        path = os.path.join(folder, "spec", BENCH, corner, ENV_NAME)
        if not os.path.exists(path):
            raise StartError(f"signoff left no {path} (exit {status})")
        with open(path) as handle:
            found[corner] = json.load(handle)
    return found


# Channel netlists
def channel_netlists(out, pitches):
    """The channel at each pitch: the project's netlist at its own pitch, a generated one at any other."""
    spec = importlib.util.spec_from_file_location("coils", os.path.join(ROOT, "channel", "coils.py"))
    coils = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(coils)
    design = coils.LANE_PITCH
    netlists = {}
    for pitch in pitches:
        if abs(pitch * 1e-6 - design) < 1e-9:
            netlists[pitch] = decks.CHANNEL
            continue
        coils.LANE_PITCH = pitch * 1e-6
        path = os.path.join(out, f"coupled_coils_{pitch}um.sp")
        with open(path, "w") as handle:
            handle.write(coils.netlist(coils.compute()))
        coils.LANE_PITCH = design
        netlists[pitch] = path
        log(f"channel at {pitch} um written to {path}")
    return netlists, round(design * 1e6)


# Deck list
def plan(corners, pitches, design_pitch, reduced):
    """Every deck of the sweep as (corner, pitch, deck, code); reduced keeps every fourth strobe code off the
    lane's pitch."""
    jobs = []
    for corner in corners:
        for pitch in pitches:
            jobs += [(corner, pitch, "pulse", width) for width in WIDTH_CODES]
            stride = REDUCED_STRIDE if reduced and pitch != design_pitch else 1
            jobs += [(corner, pitch, "clock_supply", code) for code in STROBE_CODES[::stride]]
    return jobs


def estimate(cpu_seconds, jobs):
    """CPU seconds of a sweep, each deck taken at the measured clock supply deck's cost."""
    return cpu_seconds * len(jobs)


def deck_text(job, environments, channels):
    corner, pitch, kind, code = job
    env = environments[corner]
    if kind == "pulse":
        return decks.pulse_deck(env, env["netlist"], [code], channel=channels[pitch])
    return decks.clock_supply_deck(env, env["netlist"], code, channel=channels[pitch])


def expected_raws(kind, code):
    return [f"pulse{code}.raw"] if kind == "pulse" else ["supply_nominal.raw", "supply_raised.raw"]


def folder_of(out, job):
    corner, pitch, kind, code = job
    return os.path.join(out, corner, f"{pitch}um", f"{kind}{code}")


# Outcome of one deck
def outcome(text, returncode, raws_present):
    """'ran', 'stopped' (a transient lost its time step) or 'failed', and a short detail."""
    stop = STOP.search(text)
    if stop:
        detail = "timestep too small"
        when = STOP_TIME.search(stop.group(0))
        node = STOP_NODE.search(stop.group(0))
        if when:
            detail += f" at {float(when.group(1)):.3g} s"
        if node:
            detail += f", node {node.group(1)}"
        return "stopped", detail
    fatal = [line for line in text.splitlines()
             if re.search(r"\berror\b|doAnalyses|singular|aborted", line, re.I) and "measure" not in line.lower()]
    if returncode != 0 or fatal:
        return "failed", fatal[0].strip() if fatal else f"exit code {returncode}"
    if not raws_present:
        return "failed", "no waveform written"
    return "ran", ""


def deck_line(job, status, cpu_seconds, detail=""):
    corner, pitch, kind, code = job
    words = "ran to its end" if status == "ran" else status
    line = f"{corner:<5} {pitch:>4} um  {kind:<12} code {code:>2}  {words:<14} {cpu_seconds:7.1f} CPU s"
    return line + (f"  ({detail})" if detail else "")


def summary(results, reduced, out):
    """Lines that close the sweep, and whether every deck ran."""
    stopped = [(job, detail) for job, status, _, detail in results if status != "ran"]
    cpu = sum(cpu for _, _, cpu, _ in results) / 60
    lines = [f"{len(results)} decks, {len(results) - len(stopped)} ran to their end, {len(stopped)} did not, "
             f"{cpu:.1f} CPU minutes, run folder {out}"]
    if reduced:
        lines.append(f"reduced sweep: every strobe code at the lane's pitch, every {REDUCED_STRIDE}th code at the "
                     f"other pitches, because the whole sweep would exceed {CPU_BUDGET_S // 60} CPU minutes")
    for (corner, pitch, kind, code), detail in stopped:
        lines.append(f"not run to the end: {corner} {pitch} um {kind} code {code} ({detail})")
    return lines, not stopped


# Deck pool
class Pool:
    def __init__(self, out, environments, channels, workers=WORKERS):
        self.out = out
        self.environments = environments
        self.channels = channels
        self.workers = workers
        self.running = {}
        self.results = []

    def start(self, job):
        place = folder_of(self.out, job)
        os.makedirs(place, exist_ok=True)
        write_spiceinit(place)
        with open(os.path.join(place, "deck.sp"), "w") as handle:
            handle.write(deck_text(job, self.environments, self.channels))
        output = open(os.path.join(place, "deck.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=output, stderr=subprocess.STDOUT)
        self.running[process.pid] = (job, process, output, place)

    def collect(self, block=True):
        """Wait for one deck to end, report it, and return its result."""
        while True:
            for pid, (job, process, output, place) in list(self.running.items()):
                done, status, usage = os.wait4(pid, os.WNOHANG)
                if done == 0:
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                output.close()
                del self.running[pid]
                with open(os.path.join(place, "deck.log")) as handle:
                    text = handle.read()
                present = all(os.path.exists(os.path.join(place, name)) for name in expected_raws(job[2], job[3]))
                state, detail = outcome(text, process.returncode, present)
                cpu = usage.ru_utime + usage.ru_stime
                result = (job, state, cpu, detail)
                self.results.append(result)
                print(deck_line(job, state, cpu, detail), flush=True)
                return result
            if not block:
                return None
            time.sleep(0.5)

    def run(self, jobs):
        for job in jobs:
            while len(self.running) >= self.workers:
                self.collect()
            self.start(job)
        while self.running:
            self.collect()

    def stop_all(self):
        for _, process, output, _ in self.running.values():
            process.kill()
            process.wait()
            output.close()


def sweep(out, corners, pitches, workers=WORKERS):
    os.makedirs(out, exist_ok=True)
    environments = corner_environments(out, corners)
    channels, design_pitch = channel_netlists(out, pitches)
    pitches = sorted(pitches, key=lambda pitch: pitch != design_pitch)
    pool = Pool(out, environments, channels, workers)
    try:
        # Time one clock supply deck while the pulse decks begin
        full = plan(corners, pitches, design_pitch, reduced=False)
        probe = next(job for job in full if job[2] == "clock_supply")
        pulses = [job for job in full if job[2] == "pulse"]
        pool.start(probe)
        while pulses and len(pool.running) < pool.workers:
            pool.start(pulses.pop(0))
        while not any(result[0] == probe for result in pool.results):
            pool.collect()
        cpu = next(result[2] for result in pool.results if result[0] == probe)
        reduced = estimate(cpu, full) > CPU_BUDGET_S
        jobs = plan(corners, pitches, design_pitch, reduced)
        log(f"one clock supply deck took {cpu:.0f} CPU s, so the full sweep of {len(full)} decks would take about "
            f"{estimate(cpu, full) / 60:.0f} CPU minutes; running "
            + (f"the reduced sweep of {len(jobs)} decks" if reduced else f"all {len(jobs)} decks"))
        started = {result[0] for result in pool.results} | {entry[0] for entry in pool.running.values()}
        pool.run(pulses + [job for job in jobs if job[2] == "clock_supply" and job not in started])
    finally:
        pool.stop_all()
    lines, clean = summary(pool.results, reduced, out)
    for line in lines:
        log(line)
    return clean


def main():
    parser = argparse.ArgumentParser(description="run the model bench's pulse and clock supply decks at every code")
    parser.add_argument("step", nargs="?", choices=["sweep", "record"], default="sweep")
    parser.add_argument("--out", default=os.path.join("build", "deck_start"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--pitches", default=",".join(str(pitch) for pitch in PITCHES_UM))
    parser.add_argument("-j", "--workers", type=int, choices=range(1, WORKERS + 1), default=WORKERS)
    arguments = parser.parse_args()
    try:
        if arguments.step == "record":
            record()
            return
        out = os.path.abspath(arguments.out)
        pitches = [int(pitch) for pitch in arguments.pitches.split(",")]
        clean = sweep(out, arguments.corners.split(","), pitches, arguments.workers)
    except (StartError, LaneError, OSError) as error:
        print(f"deck_start: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0 if clean else 1)


if __name__ == "__main__":
    main()
