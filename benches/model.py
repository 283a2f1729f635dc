#!/usr/bin/env python3
"""echocoil model bench"""

import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

# The model package shares this script's name, so the project root goes ahead of the benches folder.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path[:] = [ROOT] + [path for path in sys.path if os.path.abspath(path or ".") not in (ROOT, BENCHES)] + [BENCHES]

import model_decks as decks  # noqa: E402
import model_measure as measure  # noqa: E402
from lane import UI, LaneError, check_log, environment, write_spiceinit  # noqa: E402
from model.analysis import analyse, best_width  # noqa: E402
from model.drift import DriftError, nearest_copy, ring_count, strobe_position  # noqa: E402
from model.eye import SUPPLY_NOISE_MV, ModelError, threshold  # noqa: E402
from model.figures import (FigureError, at_width, load_figures, misaligned_coupling,  # noqa: E402
                           STROBE_CODES, misaligned_figures, with_trims)
from model.measure import MeasurementError  # noqa: E402
from model.spiceraw import read_raw  # noqa: E402
from model.table import TableError, write_table  # noqa: E402

WORKERS = 3
WIDTH_CODES = (0, 1, 2, 3)
STROBE_CHUNKS = 4
# The forwarded clock's gain control and the strobe line settle within about 8 ns of the first edge.
CLOCK_SETTLE = 8e-9
# The vernier measures the aperture's centre only; its width stays at the 40 ps that the lane bench assumes.
APERTURE = 40e-12
WORD_CLOCK_NS = 6.4
WIDTH_REGISTER = 0x03
THRESHOLD_REGISTER = 0x04
UI_CODES_REGISTER = 0x05
FIGURES_NAME = "figures.json"
# A stage noise run's bias sweeps only find the pin level, and can stop past the crossing where a divider latch
# flips (slow), or meet a singular matrix in gmin stepping and still converge. The bias check proves each
# stage's own operating point and a failed .noise stays fatal, so these lines alone do not fail the run.
STAGE_TOLERATE = re.compile(r"^(Warning: singular matrix|doAnalyses: DC:|dc simulation\(s\) aborted|"
                            r"Error: Transient op failed|Error: The operating point could not be simulated)")
# CPU seconds of each finished job, for the bench's cost record
CPU_SECONDS = {}
# A stage's output must sit this close to its switching point at its noise bias.
BIAS_TOLERANCE = 0.02
# Transmit slopes are read after the first serialised nibble.
TRANSMIT_SETTLE = 2e-9


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", flush=True)


# Job pool
class Job:
    def __init__(self, name, deck, needs=(), tolerate=None):
        self.name = name
        self.deck = deck
        self.needs = set(needs)
        self.tolerate = tolerate


def run_jobs(jobs, folder, workers=WORKERS):
    """Run each job's deck in its own folder, at most workers side by side; a job starts once its needs end.

    A job's deck is a function of the finished jobs' folders, so a deck can be built from an earlier run.
    """
    pending = list(jobs)
    running = {}
    done = {}
    try:
        _schedule(pending, running, done, folder, workers)
    finally:
        for process, output, _, _, _ in running.values():
            if process.returncode is None:
                process.kill()
                process.wait()
            output.close()
    return done


def _schedule(pending, running, done, folder, workers):
    while pending or running:
        for job in list(pending):
            if len(running) >= workers:
                break
            if job.needs - set(done):
                continue
            pending.remove(job)
            place = os.path.join(folder, job.name)
            os.makedirs(place, exist_ok=True)
            write_spiceinit(place)
            with open(os.path.join(place, "deck.sp"), "w") as handle:
                handle.write(job.deck(done))
            output = open(os.path.join(place, "deck.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=output,
                                       stderr=subprocess.STDOUT)
            running[job.name] = (process, output, place, time.time(), job.tolerate)
            log(f"started {job.name}")
        if not running:
            missing = {need for job in pending for need in job.needs} - set(done)
            raise BenchError(f"jobs wait for runs that never start: {', '.join(sorted(missing))}")
        time.sleep(0.5)
        for name, (process, output, place, started, tolerate) in list(running.items()):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            process.returncode = os.waitstatus_to_exitcode(status)
            output.close()
            del running[name]
            checked = os.path.join(place, "deck.log")
            if tolerate is not None:
                with open(checked) as handle:
                    kept = [line for line in handle if not tolerate.search(line)]
                checked = os.path.join(place, "deck_checked.log")
                with open(checked, "w") as handle:
                    handle.writelines(kept)
            try:
                check_log(checked, f"{name} deck", process.returncode)
            except LaneError as error:
                raise BenchError(str(error)) from error
            done[name] = place
            CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
            log(f"{name} done in {time.time() - started:.0f} s, {CPU_SECONDS[name]:.1f} CPU s")


def load_data(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} rows, {columns} columns needed")
    return data


# Block measurements
def strobe_codes(index):
    chunk = 64 // STROBE_CHUNKS
    return range(index * chunk, (index + 1) * chunk)


def strobe_results(done, env):
    rise, fall = [], []
    for index in range(STROBE_CHUNKS):
        for run in decks.strobe_runs(strobe_codes(index)):
            try:
                waves = read_raw(os.path.join(done[f"strobe{index}"], f"strobe{run[0]}.raw"))
                ground = waves["v(vss_rx)"]
                up, down = measure.swept_delays(waves["time"], waves["v(ck)"] - ground, waves["v(ck_strobe)"] - ground,
                                                env["vdd_rx"] / 2, decks.strobe_windows(env, run))
            except KeyError as error:
                raise BenchError(f"strobe codes {run[0]} to {run[-1]}: {error} is missing from the run") from error
            except MeasurementError as error:
                raise BenchError(f"strobe codes {run[0]} to {run[-1]}: {error}") from error
            rise += list(up)
            fall += list(down)
    return measure.strobe_figures(rise, fall)


def pulse_results(done, vdd):
    results = {}
    for width in WIDTH_CODES:
        place = done["pulse"]
        waves = read_raw(os.path.join(place, f"pulse{width}.raw"))
        margin = 0.2e-9
        results[width] = measure.pulse_figures(waves, vdd, (decks.RISE_AT, decks.RISE_AT + margin),
                                               (decks.FALL_AT, decks.FALL_AT + margin), f"pulse at width code {width}")
    return results


def ramp_results(place, vdd_rx):
    """Threshold step, zero-code threshold and trim step from the ramp run.

    Each comparator's decision at a clock edge is read just before its next edge and set against the input read
    40 ps after the edge, within its aperture. The rising half gives every comparator's level at threshold
    code 1, and the falling half the even comparators' levels at code 7.
    """
    waves = read_raw(os.path.join(place, "ramp.raw"))
    time_axis = waves["time"]
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    levels = {}
    for half, (start, end) in enumerate(decks.ramp_bounds()):
        for name, polarity, clock, _, codes in decks.RAMP_COMPARATORS:
            if codes[half] is None:
                continue
            edges = measure.crossings(time_axis, waves[f"v({clock})"], vdd_rx / 2, +1)
            edges = edges[(edges >= start) & (edges <= end + 2 * UI)]
            if edges.size < decks.RAMP_CYCLES - 2:
                raise BenchError(f"ramp run: {edges.size} edges of {clock} in half {half}, "
                                 f"{decks.RAMP_CYCLES} expected")
            inputs = np.interp(edges[:-1] + 40e-12, time_axis, difference)
            decided = np.interp(edges[1:] - 30e-12, time_axis, waves[f"v(dec_{name})"]) > vdd_rx / 2
            try:
                levels[name, codes[half]] = measure.flip_point(polarity * inputs, decided)
            except MeasurementError as error:
                raise BenchError(f"ramp run, comparator {name} at threshold code {codes[half]}: {error}") from error
    low_code, high_code = decks.RAMP_THRESHOLDS
    low = (levels["set_even", low_code][0], levels["reset_even", low_code][0])
    high = (levels["set_even", high_code][0], levels["reset_even", high_code][0])
    step, zero = measure.threshold_step(low, high, decks.RAMP_THRESHOLDS)
    # The odd comparators' trims are taken against the even ones of the same polarity at trim 0.
    plus = levels["set_odd", low_code][0] - low[0]
    minus = levels["reset_odd", low_code][0] - low[1]
    trim = measure.trim_step(0.0, plus, minus, decks.RAMP_TRIM)
    return {"threshold_step": step, "threshold_zero": zero, "trim_step": trim,
            "trim_plus": -plus / decks.RAMP_TRIM, "trim_minus": minus / decks.RAMP_TRIM,
            "band": max(width for _, width in levels.values())}


def ring_results(place, env):
    """Period of strobe_ring from its run."""
    waves = read_raw(os.path.join(place, "ring.raw"))
    on, off, _ = decks.ring_schedule(env)
    try:
        return measure.ring_period(waves["time"], waves["v(ring)"] - waves["v(vss_rx)"], env["vdd_rx"] / 2, on, off,
                                   decks.RING_SETTLE_EDGES, decks.RING_CYCLES)
    except KeyError as error:
        raise BenchError(f"ring run: {error} is missing from the run") from error
    except MeasurementError as error:
        raise BenchError(f"ring run: {error}") from error


# Receive clock path from the clock receiver's output to ck_even, each node inverting
RECEIVE_CHAIN = (["v(ck)"] + [f"v(xstrobe.n{stage})" for stage in range(17)]
                 + ["v(ck_strobe)", "v(xbuffers.ckb)", "v(xbuffers.ckd)", "v(xbuffers.o2)", "v(ck_even)"])


def receive_path_delay(place, vdd_rx):
    """Mean delay from the clock receiver's input lobe to each settled rising edge of ck_even, in the nominal
    supply run at the trained strobe code.

    Each ck_even edge is traced back through the strobe line and clock buffers to its clock receiver output
    edge, and the positive lobe that fired that edge is taken where it first reaches half its peak. The
    search reaches a whole UI back, because the receiver's own delay came to about 420 ps at slow.
    """
    waves = read_raw(os.path.join(place, "supply_nominal.raw"))
    for key in RECEIVE_CHAIN + ["v(ckr_p)", "v(ckr_n)", "v(vss_rx)"]:
        if key not in waves:
            raise BenchError(f"supply run: {key} is missing")
    time_axis = waves["time"]
    ground = waves["v(vss_rx)"]
    traces = [waves[key] - ground for key in RECEIVE_CHAIN]
    level = vdd_rx / 2
    edges = measure.crossings(time_axis, traces[-1], level, +1)
    edges = edges[edges > CLOCK_SETTLE]
    if edges.size == 0:
        raise BenchError("supply run: ck_even never rises after the clock settles")
    delays = []
    try:
        for edge in edges:
            start, direction = measure.chain_start(time_axis, traces, level, edge, +1)
            if direction != +1:
                raise BenchError("supply run: the receive chain's inversions no longer pair a rising ck with a "
                                 "rising ck_even")
            arrival = measure.lobe_arrival(time_axis, waves["v(ckr_p)"] - waves["v(ckr_n)"], start, UI, UI / 4)
            delays.append(edge - arrival)
    except MeasurementError as error:
        raise BenchError(f"supply run: {error}") from error
    return float(np.mean(delays))


def clock_delay(place, vdd_rx):
    """Time from the clock source's edge to ck_even in the ramp run."""
    waves = read_raw(os.path.join(place, "ramp.raw"))
    edges = measure.crossings(waves["time"], waves["v(ck_even)"], vdd_rx / 2, +1)
    edges = edges[edges >= decks.RAMP_START]
    if edges.size == 0:
        raise BenchError("ramp run: ck_even never rises")
    return float(edges[0] - decks.RAMP_START)


def vernier_results(place, vdd_rx):
    """Aperture centre after the even clock edge, and the decision time."""
    waves = read_raw(os.path.join(place, "vernier.raw"))
    time_axis = waves["time"]
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    edges = measure.crossings(time_axis, waves["v(ck_even)"], vdd_rx / 2, +1)
    edges = edges[edges >= decks.VERNIER_START]
    steps = measure.crossings(time_axis, difference, 0.0, +1)
    delays = []
    for edge in edges[:decks.VERNIER_CYCLES]:
        near = steps[np.abs(steps - edge) < UI / 2]
        if near.size != 1:
            raise BenchError(f"vernier run: {near.size} input steps near the clock edge at {edge * 1e9:.2f} ns")
        delays.append(near[0] - edge)
    delays = np.array(delays)
    count = delays.size
    if count < decks.VERNIER_CYCLES - 1:
        raise BenchError(f"vernier run: {count} clock edges of {decks.VERNIER_CYCLES}")
    centres = []
    for name, polarity in decks.VERNIER_COMPARATORS:
        decided = np.interp(edges[1:count + 1] - 30e-12, time_axis, waves[f"v(dec_{name})"]) > vdd_rx / 2
        # A set comparator decides 1 while the step comes early, a reset one while it comes late.
        try:
            point, _ = measure.flip_point(-polarity * delays[:decided.size], decided)
        except MeasurementError as error:
            raise BenchError(f"vernier run, comparator {name}: {error}") from error
        centres.append(-polarity * point)
    outputs = measure.crossings(time_axis, waves["v(xfrontend.set_even)"], vdd_rx / 2, +1)
    decisions = [outputs[(outputs > edge) & (outputs < edge + UI)][0] - edge for edge in edges[:count]
                 if np.any((outputs > edge) & (outputs < edge + UI))]
    if len(decisions) < 3:
        raise BenchError("vernier run: the comparator's output rises in fewer than 3 cycles")
    return {"centre": float(np.mean(centres)), "decision": float(np.median(decisions))}


def clock_results(place, vdd, vdd_rx, centre):
    waves = read_raw(os.path.join(place, "clock.raw"))
    time_axis = waves["time"]
    start = CLOCK_SETTLE
    for key in ("v(dout)", "v(vss)", "v(ck_even)", "v(ck_odd)", "v(vss_rx)"):
        if key not in waves:
            raise BenchError(f"clock run: {key} is missing")
    # Each die's nodes are read against its own ground.
    dout = waves["v(dout)"] - waves["v(vss)"]
    data = np.concatenate([measure.crossings(time_axis, dout, vdd / 2, direction) for direction in (+1, -1)])
    data = np.sort(data[data > start - 2 * UI])
    code0 = []
    for clock in ("v(ck_even)", "v(ck_odd)"):
        edges = measure.crossings(time_axis, waves[clock] - waves["v(vss_rx)"], vdd_rx / 2, +1)
        edges = edges[edges > start]
        code0.append(measure.strobe_after_data(data, edges, centre, UI))
    slopes = {}
    for name, (output, tap) in {"set": ("ap", "tapn"), "reset": ("an", "tapp")}.items():
        keys = [f"v(xclock_receiver.{output})", f"v(xclock_receiver.{tap})"]
        for key in keys:
            if key not in waves:
                raise BenchError(f"clock run: {key} is missing; the clock receiver's detector nodes changed")
        slopes[name] = measure.detector_slope(time_axis, waves[keys[0]] - waves[keys[1]], start)
    return measure.halves(code0[0], code0[1], UI), slopes


def small_signal_results(place, aperture):
    transimpedance = {}
    for coil in ("victim", "aggressor"):
        transimpedance[coil] = {}
        for terminal in ("tx_p", "tx_n"):
            data = load_data(os.path.join(place, f"ac_{coil}_{terminal}.txt"), 3)
            transimpedance[coil][terminal] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    frequency = transimpedance["victim"]["tx_p"][0]
    for coil, terminals in transimpedance.items():
        for terminal, (axis, _) in terminals.items():
            if axis.shape != frequency.shape or np.any(np.abs(axis / frequency - 1) > 1e-6):
                raise BenchError(f"small-signal run: the {coil} {terminal} transimpedance has another frequency axis")
    integrating = load_data(os.path.join(place, "ac_integrating.txt"), 5)
    gain = (integrating[:, 1] + 1j * integrating[:, 2]) / (integrating[:, 3] + 1j * integrating[:, 4])
    if np.any(np.abs(gain) == 0):
        raise BenchError("small-signal run: no gain from the comparator input to its integrating nodes")
    # The .noise axis steps up to 0.5% apart from the .ac axis, so the gain is interpolated onto it.
    noise = {}
    for name in ("input", "integrating", "set_detector", "reset_detector"):
        spectrum = load_data(os.path.join(place, f"noise_{name}.txt"), 2)
        ends = spectrum[[0, -1], 0] / frequency[[0, -1]]
        if np.any(np.abs(ends - 1) > 0.01) or np.any(np.diff(spectrum[:, 0]) <= 0):
            raise BenchError(f"small-signal run: noise_{name}.txt does not span the .ac axis")
        noise[name] = spectrum[:, 1]
    noise_axis = spectrum[:, 0]
    gain = np.interp(np.log(noise_axis), np.log(frequency), np.abs(gain))
    with open(os.path.join(place, "bias.txt")) as handle:
        bias = dict(line.split(None, 1) for line in handle if line.strip())
    try:
        nodes = [float(value) for value in bias["integrating_nodes"].split()]
        clock = float(bias["integrating_clock"])
    except (KeyError, ValueError) as error:
        raise BenchError("small-signal run: the integrating bias was not found") from error
    # The termination's and the comparator's noise, referred to the comparator input through the integrating
    # nodes' gain and averaged over the aperture.
    referred = noise["integrating"] / np.abs(gain)
    weight = measure.aperture_weight(noise_axis, aperture)
    sigma = measure.rms(noise_axis, referred, weight)
    coil_only = measure.rms(noise_axis, noise["input"], weight)
    return {"frequency": frequency,
            "victim": {terminal: z for terminal, (_, z) in transimpedance["victim"].items()},
            "aggressor": {terminal: z for terminal, (_, z) in transimpedance["aggressor"].items()},
            "sigma": sigma,
            "sigma_termination": coil_only,
            "set_detector": measure.rms(noise_axis, noise["set_detector"]),
            "reset_detector": measure.rms(noise_axis, noise["reset_detector"]),
            "integrating_clock": clock,
            "integrating_nodes": nodes}


def stage_noise(place, groups, level):
    """Each stage's rms output noise at its switching point, from a stage jitter run."""
    names = [name for name, _, _ in decks.unique_stages(groups)]
    try:
        with open(os.path.join(place, "bias.txt")) as handle:
            measure.stage_biases(handle.readlines(), names, level, BIAS_TOLERANCE)
        noise = {}
        for name in names:
            spectrum = load_data(os.path.join(place, f"noise_{name}.txt"), 2)
            noise[name] = measure.log_rms(spectrum[:, 0], spectrum[:, 1])
    except (OSError, MeasurementError) as error:
        raise BenchError(f"stage noise run in {place}: {error}") from error
    return noise


def path_jitter(groups, noise, waves, ground, level, start, source):
    """Each group's jitter, the stages' noise over their output slopes summed in quadrature, and each stage's."""
    stages = {}
    for name, _, output in decks.unique_stages(groups):
        key = f"v({output})"
        if key not in waves or ground not in waves:
            raise BenchError(f"{source}: {key} is missing, so stage {name} has no slope")
        try:
            slope = measure.edge_slope(waves["time"], waves[key] - waves[ground], level, start)
            stages[name] = measure.stage_jitter(noise[name], slope)
        except MeasurementError as error:
            raise BenchError(f"{source}, stage {name} at {output}: {error}") from error
    totals = {group: measure.quadrature(stages[name] for name, _, _ in members) for group, members in groups.items()}
    return totals, stages


def transmit_jitter(done, vdd):
    """Jitter of the data and the clock transmitters, with each stage's share."""
    noise = stage_noise(done["transmit_jitter"], decks.TRANSMIT_STAGES, vdd / 2)
    waves = read_raw(os.path.join(done["clock"], "clock.raw"))
    return path_jitter(decks.TRANSMIT_STAGES, noise, waves, "v(vss)", vdd / 2, TRANSMIT_SETTLE, "clock run")


def receive_jitter(done, vdd_rx):
    """Jitter of the strobe line and the clock buffers (the worse of the even and odd paths)."""
    noise = stage_noise(done["receive_jitter"], decks.RECEIVE_STAGES, vdd_rx / 2)
    waves = read_raw(os.path.join(done["clock_supply"], "supply_nominal.raw"))
    totals, stages = path_jitter(decks.RECEIVE_STAGES, noise, waves, "v(vss_rx)", vdd_rx / 2, CLOCK_SETTLE,
                                 "supply run")
    buffers = max(totals.pop("clock_buffers_even"), totals.pop("clock_buffers_odd"))
    totals["clock_buffers"] = buffers
    return totals, stages


def supply_sensitivity(place, vdd_rx):
    """Shift of the strobe edges at the comparators when the receiving die's supply rises by SUPPLY_STEP.

    Negative when the edges come earlier. Both runs are read at the nominal half supply.
    """
    runs = {}
    for run in ("nominal", "raised"):
        waves = read_raw(os.path.join(place, f"supply_{run}.raw"))
        for key in ("v(ck_even)", "v(ck_odd)", "v(vss_rx)"):
            if key not in waves:
                raise BenchError(f"supply run: {key} is missing")
        edges = []
        for clock in ("v(ck_even)", "v(ck_odd)"):
            found = measure.crossings(waves["time"], waves[clock] - waves["v(vss_rx)"], vdd_rx / 2, +1)
            edges.append(found[found > CLOCK_SETTLE])
        runs[run] = np.concatenate(edges)
    try:
        return measure.supply_shift(runs["nominal"], runs["raised"], UI)
    except MeasurementError as error:
        raise BenchError(f"supply run: {error}") from error


# Jobs
def bench_jobs(env, netlist):
    jobs = [Job("ramp", lambda done: decks.ramp_deck(env, netlist)),
            Job("clock", lambda done: decks.clock_path_deck(env, netlist))]
    jobs.append(Job("pulse", lambda done: decks.pulse_deck(env, netlist, WIDTH_CODES)))
    for index in range(STROBE_CHUNKS):
        codes = strobe_codes(index)
        jobs.append(Job(f"strobe{index}", lambda done, codes=codes: decks.strobe_deck(env, netlist, codes)))
    jobs.append(Job("small", lambda done: decks.small_signal_deck(env, netlist)))
    jobs.append(Job("ring", lambda done: decks.ring_deck(env, netlist)))
    jobs.append(Job("transmit_jitter", lambda done: decks.transmit_jitter_deck(env, netlist),
                    tolerate=STAGE_TOLERATE))
    jobs.append(Job("vernier", lambda done: decks.vernier_deck(env, netlist, clock_delay(done["ramp"], env["vdd_rx"])),
                    needs=["ramp"]))
    return jobs


def training_runner():
    path = os.path.join(ROOT, "benches", "training.py")
    if not os.path.exists(path):
        raise BenchError("benches/training.py is missing, so the logic cannot be trained on the model")
    spec = importlib.util.spec_from_file_location("training", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def train(table, folder, registers):
        try:
            return module.train(table, folder, registers=registers)
        except module.TrainingError as error:
            raise BenchError(f"training failed: {error}") from error
    return train


def printed(name, value):
    print(f"{name} = {value}", flush=True)


def block_figures(env, done, say=printed):
    """Run every measurement and gather the block figures, with the bench's own extras.

    The strobe line's and the transmitter's figures are reported as soon as they are measured, because they
    do not depend on the receive clock path. The pulse peak is the smallest over the width codes, so it needs
    no choice of width. A forwarded clock path that gives no strobe edge returns None: the window and the
    training then have no figure, and their rows fail for want of one.
    """
    vdd, vdd_rx = env["vdd"], env["vdd_rx"]
    step, reach, table = strobe_results(done, env)
    say("strobe_step_ps", f"{step * 1e12:.2f}")
    say("strobe_range_ps", f"{reach * 1e12:.2f}")
    pulses = pulse_results(done, vdd)
    peaks = {code: min(pulse["positive_mv"], pulse["negative_mv"]) for code, pulse in pulses.items()}
    for code, peak in sorted(peaks.items()):
        say(f"pulse_peak_width{code}_mv", f"{peak:.2f}")
    say("pulse_peak_mv", f"{min(peaks.values()):.2f}")
    period = ring_results(done["ring"], env)
    say("ring_period_ps", f"{period * 1e12:.1f}")
    say("ring_count", f"{ring_count(period * 1e12):.1f}")

    ramp = ramp_results(done["ramp"], vdd_rx)
    log(f"threshold step {ramp['threshold_step'] * 1e3:.2f} mV, zero-code threshold "
        f"{ramp['threshold_zero'] * 1e3:.1f} mV, trim step {ramp['trim_step'] * 1e3:.2f} mV "
        f"({ramp['trim_plus'] * 1e3:.2f} mV a step up and {ramp['trim_minus'] * 1e3:.2f} down over "
        f"{decks.RAMP_TRIM} steps), unsettled band {ramp['band'] * 1e3:.1f} mV")
    vernier = vernier_results(done["vernier"], vdd_rx)
    log(f"aperture centre {vernier['centre'] * 1e12:.1f} ps after ck_even, "
        f"decision {vernier['decision'] * 1e12:.0f} ps")
    try:
        code0, slopes = clock_results(done["clock"], vdd, vdd_rx, vernier["centre"])
    except (BenchError, MeasurementError) as error:
        log(f"the forwarded clock path gives no strobe timing ({error}); no window and no training at this corner")
        say("forwarded_clock_lost", 1)
        return None
    log(f"aperture centre at strobe code 0: {code0[0] * 1e12:.1f} ps (even), {code0[1] * 1e12:.1f} ps (odd) "
        "after the data edge")
    small = small_signal_results(done["small"], APERTURE)
    # The clock receiver's jitter is its lobe detectors' rms noise at their operating point over the slope of
    # their input at the tap crossing, the worse of set and reset.
    jitter = {"clock_receiver": max(small["set_detector"] / slopes["set"], small["reset_detector"] / slopes["reset"])}
    transmit, stages = transmit_jitter(done, vdd)
    jitter.update(transmit)
    for name, value in stages.items():
        log(f"stage {name}: {value * 1e15:.1f} fs")
    tau_j = measure.quadrature(jitter.values())
    log(f"sigma {small['sigma'] * 1e3:.3f} mV (termination and coil alone {small['sigma_termination'] * 1e3:.3f}), "
        f"transmitters and clock receiver alone give tau_j {tau_j * 1e12:.2f} ps, integrating bias "
        f"{small['integrating_clock']:.3f} V")
    k, k_misaligned = misaligned_coupling()

    def listed(current):
        return {terminal: {edge: values.tolist() for edge, values in edges.items()}
                for terminal, edges in current.items()}

    def pairs(transimpedance):
        return {terminal: [[z.real, z.imag] for z in values] for terminal, values in transimpedance.items()}

    widths = {}
    for code, pulse in pulses.items():
        widths[str(code)] = {"coil_current_ma": listed(pulse["current_ma"]),
                             "pulse_peak_mv": min(pulse["positive_mv"], pulse["negative_mv"])}
    first = pulses[WIDTH_CODES[0]]
    figures = {
        "corner": env["corner"],
        "ui_ps": UI * 1e12,
        "strength": 7,
        "width": WIDTH_CODES[0],
        "time_ps": first["time_ps"].tolist(),
        "coil_current_ma": listed(first["current_ma"]),
        "widths": widths,
        "frequency_hz": small["frequency"].tolist(),
        "transimpedance_ohm": {"victim": pairs(small["victim"]), "aggressor": pairs(small["aggressor"])},
        "coupling": {"k": k, "k_misaligned": k_misaligned},
        "strobe_delay_ps": (table * 1e12).tolist(),
        "strobe_step_ps": step * 1e12,
        "strobe_range_ps": reach * 1e12,
        "strobe_code0_ps": [value * 1e12 for value in code0],
        "comparator": {"aperture_ps": APERTURE * 1e12,
                       "aperture_centre_ps": vernier["centre"] * 1e12,
                       "threshold_step_mv": ramp["threshold_step"] * 1e3,
                       "threshold_zero_mv": ramp["threshold_zero"] * 1e3,
                       "trim_step_mv": ramp["trim_step"] * 1e3,
                       "decision_ps": vernier["decision"] * 1e12},
        "noise": {"sigma_mv": small["sigma"] * 1e3, "tau_j_ps": tau_j * 1e12,
                  "jitter_ps": {name: value * 1e12 for name, value in jitter.items()}},
    }
    figures["ring_period_ps"] = period * 1e12
    return figures


def rounded(value, digits=6):
    """Floats in nested lists and dicts cut to a number of significant digits."""
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    return value


def record(source, target):
    """Copy a run's figures into a test case, with the command that made them as the first key."""
    with open(source) as handle:
        figures = rounded(json.load(handle))
    for entry in figures.get("widths", {}).values():
        if entry.get("time_ps") == figures.get("time_ps"):
            del entry["time_ps"]
    corner = figures.get("corner", "typical")
    entry = {"generated_by": f"the model bench's block runs at the {corner} corner (benches/model.py, in the model "
                             "or the lane bench under signoff sim), then python3 benches/model.py --record on the "
                             "figures.json of that run"}
    entry.update(figures)
    with open(target, "w") as handle:
        json.dump(entry, handle)
        handle.write("\n")
    log(f"recorded {target}")


def main():
    parser = argparse.ArgumentParser(description="echocoil model bench")
    parser.add_argument("--record", metavar="FIGURES", help="copy a run's figures.json into tests/cases and stop")
    parser.add_argument("--second-copy", action="store_true",
                        help="also measure the clock path on the eye's copy one UI from the trained strobe code")
    arguments = parser.parse_args()
    if arguments.record:
        with open(arguments.record) as handle:
            corner = json.load(handle).get("corner")
        if corner not in ("typical", "slow", "fast"):
            raise BenchError(f"{arguments.record} names no corner")
        record(arguments.record, os.path.join(ROOT, "tests", "cases", f"figures_{corner}.json"))
        return

    env = environment()
    log(f"{env['corner']} corner: block runs, {WORKERS} side by side")
    train_on_model(env, env["netlist"], env["dir"], second_copy=arguments.second_copy)


def evaluate(env, done, say=printed, second_copy=False):
    """Block figures from the finished runs, then the model, its table and the training.

    Returns None when the forwarded clock path is dead, else the model's result at its width code, the
    trained codes and the threshold they set at the comparator input. second_copy adds the clock path on the
    eye's copy one UI away, for comparison only.
    """
    folder = env["dir"]
    raw = block_figures(env, done, say)
    if raw is None:
        return None
    write_figures(folder, raw)

    # Run the model at every width code, and go on at the widest window. The strobe line's and clock buffers'
    # jitter is taken at the trained strobe code, so this first pass has the other stages' jitter alone.
    figures = load_figures(raw)
    width, results = best_width(figures)
    for code, result in sorted(results.items()):
        log(f"width code {code}: window {result['window_ui']:.3f} UI before the receive clock path's jitter, "
            f"model peak {result['peak_mv']:.1f} mV, transistor peak {raw['widths'][str(code)]['pulse_peak_mv']:.1f} mV")
    figures = at_width(figures, width)
    result = results[width]
    table = os.path.join(folder, "table.txt")
    write_table(table, figures, result)

    # Train the logic on the model's table
    registers = {WIDTH_REGISTER: width, THRESHOLD_REGISTER: result["threshold_floor_code"],
                 UI_CODES_REGISTER: result["ui_codes"]}
    say("thr_floor", registers[THRESHOLD_REGISTER])
    say("ui_codes", registers[UI_CODES_REGISTER])
    log(f"training against {table} with tx_width {width}, thr_floor {registers[THRESHOLD_REGISTER]} and ui_codes "
        f"{registers[UI_CODES_REGISTER]}")
    train = training_runner()
    trained = train(table, os.path.join(folder, "training"), registers)
    for key in ("strobe", "thr", "slip", "tx_code", "tx_width", "cycles", "status"):
        say(f"trained_{key}", trained[key])
    for index, trim in enumerate(trained["trims"]):
        say(f"trained_trim{index}", trim)
    if not trained["trained"]:
        raise BenchError(f"training ended untrained, status 0x{trained['status']:02x}")
    say("training_us", f"{trained['cycles'] * WORD_CLOCK_NS / 1000:.3f}")

    # Measure every stage's jitter and the supply sensitivity at the trained strobe code, and on the other copy
    # when asked, because at a long strobe line its stage noise runs cost as much as the rest of the bench
    receive_clock_path(env, raw, trained["strobe"], say)
    if second_copy:
        other_copy(env, raw, trained["strobe"], result["ui_codes"], say)
    write_figures(folder, raw)

    # Judge the window at the threshold that the logic trained, and the model's own choice beside it
    figures = with_trims(at_width(load_figures(raw), width), trained["trims"])
    comparator = raw["comparator"]
    threshold_mv = threshold(trained["thr"], comparator["threshold_step_mv"], comparator["threshold_zero_mv"])
    result = analyse(figures, threshold_mv)
    predicted = analyse(figures)
    misaligned = analyse(misaligned_figures(figures))
    drift_figures(raw, result, trained["strobe"], say)
    write_figures(folder, raw)

    # What the model assumed
    say("window_ui", f"{result['window_ui']:.4f}")
    say("window_misaligned_ui", f"{misaligned['window_ui']:.4f}")
    say("width_code", width)
    say("eye_ps", f"{result['eye_ps']:.1f}")
    say("model_peak_mv", f"{result['peak_mv']:.2f}")
    say("sigma_mv", f"{result['sigma_mv']:.4f}")
    say("tau_j_ps", f"{result['tau_j_ps']:.3f}")
    say("crosstalk_mv", f"{result['crosstalk_mv']:.3f}")
    for key in ("threshold_step_mv", "threshold_zero_mv", "trim_step_mv", "aperture_centre_ps", "decision_ps"):
        say(key, f"{comparator[key]:.3f}")
    say("strobe_code0_even_ps", f"{raw['strobe_code0_ps'][0]:.1f}")
    say("strobe_code0_odd_ps", f"{raw['strobe_code0_ps'][1]:.1f}")
    say("window_threshold_mv", f"{result['threshold_mv']:.2f}")
    say("supply_noise_mv", f"{SUPPLY_NOISE_MV:.1f}")
    say("window_supply_shift_ps", f"{result['supply_shift_ps']:.2f}")
    say("model_threshold_code", predicted["threshold_code"])
    say("model_threshold_window_ui", f"{predicted['window_ui']:.4f}")
    return {"figures": figures, "width": width, "result": result, "trained": trained, "threshold_mv": threshold_mv}


def drift_figures(raw, result, code, say=printed):
    """Figures that the drift monitor's limit is set from, added to the block figures.

    strobe_position_ps is the even aperture centre's time after the model's eye centre with the strobe line
    at the trained code, within half a UI. A drift between corners takes the running corner's position at
    the training corner's code, from its own delay table.
    """
    raw["trained_strobe_code"] = int(code)
    raw["window_ui"] = result["window_ui"]
    if result["eye_centre_ps"] is None:
        log("no noiseless eye, so no strobe position")
        return
    raw["eye_centre_ps"] = result["eye_centre_ps"]
    raw["strobe_position_ps"] = strobe_position(raw, int(code))
    say("strobe_position_ps", f"{raw['strobe_position_ps']:.1f}")
    raw["window_margin_ps"] = window_margins(result, raw["strobe_position_ps"], raw["ui_ps"])
    if raw["window_margin_ps"] is not None:
        say("window_early_margin_ps", f"{raw['window_margin_ps'][0]:.1f}")
        say("window_late_margin_ps", f"{raw['window_margin_ps'][1]:.1f}")


def window_margins(result, position, ui):
    """Early and late distance from the even aperture centre to the window's edges, in ps, or None."""
    span = result["window_span_ps"]
    if span is None:
        return None
    middle = 0.5 * (span[0] + span[1])
    placed = middle + nearest_copy(result["eye_centre_ps"] + position - middle, ui)
    return [placed - span[0], span[1] - placed]


def write_figures(folder, raw):
    with open(os.path.join(folder, FIGURES_NAME), "w") as handle:
        json.dump(raw, handle)
    log(f"figures written to {os.path.join(folder, FIGURES_NAME)}")


JITTER_ORDER = ("transmit_data", "transmit_clock", "clock_receiver", "strobe_line", "clock_buffers")


def clock_path_at_code(env, raw, code, suffix=""):
    """Every stage's jitter, tau_j, the supply sensitivity and the path delay with the strobe line at a code."""
    netlist = env["netlist"]
    jitter_name, supply_name = "receive_jitter" + suffix, "clock_supply" + suffix
    jobs = [Job(jitter_name, lambda done: decks.receive_jitter_deck(env, netlist, code), tolerate=STAGE_TOLERATE),
            Job(supply_name, lambda done: decks.clock_supply_deck(env, netlist, code))]
    done = run_jobs(jobs, env["dir"])
    done = {"receive_jitter": done[jitter_name], "clock_supply": done[supply_name]}
    totals, stages = receive_jitter(done, env["vdd_rx"])
    for name, value in stages.items():
        log(f"stage {name}: {value * 1e15:.1f} fs")
    jitter = {name: value * 1e-12 for name, value in raw["noise"]["jitter_ps"].items()}
    jitter.update(totals)
    shift = supply_sensitivity(done["clock_supply"], env["vdd_rx"])
    added = sum(CPU_SECONDS.get(name, 0.0) for name in (jitter_name, supply_name))
    log(f"clock path runs at strobe code {code} took {added:.0f} CPU s")
    return {"jitter_ps": {name: jitter[name] * 1e12 for name in JITTER_ORDER},
            "tau_j_ps": measure.quadrature(jitter[name] for name in JITTER_ORDER) * 1e12,
            "ps_per_10mv": shift * 1e12 * 0.01 / decks.SUPPLY_STEP,
            "path_ps": receive_path_delay(done["clock_supply"], env["vdd_rx"]) * 1e12}


def receive_clock_path(env, raw, code, say=printed):
    """Add the strobe line's and clock buffers' jitter at strobe code code to tau_j, and measure the clock
    path's supply sensitivity there."""
    log(f"strobe line jitter and supply sensitivity at the trained strobe code {code}")
    say("jitter_strobe_code", code)
    path = clock_path_at_code(env, raw, code)
    for name in JITTER_ORDER:
        say(f"tau_j_{name}_ps", f"{path['jitter_ps'][name]:.3f}")
    raw["noise"]["tau_j_ps"] = path["tau_j_ps"]
    raw["noise"]["jitter_ps"] = path["jitter_ps"]
    raw["noise"]["jitter_strobe_code"] = code
    raw["clock_path_ps_per_10mv"] = path["ps_per_10mv"]
    say("clock_path_ps_per_10mv", f"{raw['clock_path_ps_per_10mv']:.2f}")
    raw["receive_clock_path_ps"] = path["path_ps"]
    say("receive_clock_path_ps", f"{raw['receive_clock_path_ps']:.1f}")


def other_copy(env, raw, code, ui_codes, say=printed):
    """tau_j and the supply sensitivity on the eye's copy one UI from the trained code, earlier where it fits."""
    other = code - ui_codes if code - ui_codes >= 0 else code + ui_codes
    if not 0 <= other < STROBE_CODES:
        log(f"no copy of the eye one UI ({ui_codes} codes) from strobe code {code} within the line")
        return
    log(f"the clock path again at strobe code {other}, one UI from the trained code")
    path = clock_path_at_code(env, raw, other, suffix="_other")
    raw["other_copy"] = {"strobe_code": other, "tau_j_ps": path["tau_j_ps"], "ps_per_10mv": path["ps_per_10mv"],
                         "path_ps": path["path_ps"]}
    say("other_copy_strobe_code", other)
    say("other_copy_tau_j_ps", f"{path['tau_j_ps']:.3f}")
    say("other_copy_clock_path_ps_per_10mv", f"{path['ps_per_10mv']:.2f}")


def train_on_model(env, netlist, folder, say=printed, second_copy=False):
    """The model bench's whole work at this corner, in its own folder: block runs, model and training."""
    os.makedirs(folder, exist_ok=True)
    work = dict(env, dir=folder, netlist=netlist)
    wall = time.time()
    done = run_jobs(bench_jobs(work, netlist), folder)
    log(f"block runs took {time.time() - wall:.0f} s of wall time")
    return evaluate(work, done, say, second_copy)


ERRORS = (BenchError, LaneError, MeasurementError, FigureError, ModelError, TableError, DriftError, OSError)


if __name__ == "__main__":
    try:
        main()
    except ERRORS as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
