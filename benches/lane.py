#!/usr/bin/env python3
"""echocoil lane bench"""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.analysis import analyse  # noqa: E402
from model.lane_eye import bit_starts, eye_width, folded_margin, folded_peak, input_edges  # noqa: E402
from model.lane_prediction import predicted_input, superposed_input  # noqa: E402
from model.measure import MeasurementError, charge, count_errors, energy_per_bit_pj, find_offset  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.spiceraw import read_raw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

UI = 800e-12
QUARTER = 4 * UI
START = 1e-9
SETTLE = 20e-9
LATENCY_MARGIN = 12e-9
BITS = 254
SEARCH_SPAN = 64
# Each run pays its settling and latency margin again, so one run of 254 bits a corner costs the least CPU, and
# its compared bits cover every PRBS7 pattern. More runs side by side shorten the wall time (--segments); runs
# after the first start 64 bits further on the sequence.
SEGMENTS = 1
SEGMENT_SHIFT = 64
PATTERN_LENGTH = 7
VICTIM_SEED = 0x7F
AGGRESSOR_SEEDS = (0x35, 0x5A)
EDGE = 60e-12
NIBBLE_LAUNCH = 250e-12
AGGRESSOR_DELAY = QUARTER + 300e-12

STRENGTH_CODE = 7
# Aggressor coils: each terminal's voltage after one isolated edge of the transistor transmitter, recorded from
# RECORD_BEFORE ahead of the edge at the pulse generator's input to RECORD_AFTER past it, tapered to zero over
# its last RECORD_TAPER, and replayed on a REPLAY_STEP grid within REPLAY_TOLERANCE.
RECORD_BEFORE = 0.2e-9
RECORD_AFTER = 3.6e-9
RECORD_TAPER = 0.4e-9
REPLAY_STEP = 5e-12
REPLAY_TOLERANCE = 2e-3
# The fall's record starts from the level that the rise left; a larger step means the rise had not settled.
IDLE_MISMATCH = 10e-3
# Fold the comparator input over four UIs after each bit's start at the serialiser output.
FOLD_SPAN = 4 * UI
FOLD_STEP = 1e-12

# Data path and shared clock path supplies
DATA_PATH = ["serialiser", "pulse_generator", "hbridge", "termination", "strongarm", "nrz_latch",
             "deserialiser", "strobe_line", "clock_buffers"]
CLOCK_PATH = ["clock_pulse_generator", "clock_hbridge", "clock_termination", "clock_receiver"]
RECEIVE_SUPPLIES = {"termination", "strongarm", "nrz_latch", "deserialiser", "strobe_line", "clock_buffers",
                    "clock_termination", "clock_receiver"}


class LaneError(RuntimeError):
    pass


def log(message):
    print(f"lane: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_RX"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("run under signoff (missing " + ", ".join(missing) + ")")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdd_rx": float(os.environ["SIGNOFF_VDD_RX"]),
    }


def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


def tie(bit, high, low):
    return high if bit else low


def strobe_ties(code, high, low):
    """The strobe line's thermometer inputs on1 to on63: segment k loads the line while the code is k or more."""
    return " ".join(high if segment <= code else low for segment in range(1, 64))


def nrz_points(bits, start, period, level, edge=EDGE):
    """Corners of an NRZ stream whose bit k starts at start + k * period."""
    points = [(0.0, level * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = start + index * period
            points.append((when, level * bits[index - 1]))
            points.append((when + edge, level * bits[index]))
    return points


def stimulus(name, node, points):
    """A behavioural source that follows the corners of points.

    A PWL source sets a breakpoint at each corner, where ngspice takes a point, falls back to first order and
    cuts its step. The data sources' corners fall between the clock edges, and in the lane they cost about a
    tenth of the Newton iterations. A function of time sets none. The clocks keep their pulse sources: without
    their breakpoints the strobe edges moved about 5 ps further from a converged run, and with them the edges stay
    within 3 ps of a run with every source a PWL.
    """
    times = [when for when, _ in points]
    if not times or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LaneError(f"source {name} needs corners at rising times")
    pairs = [f"{when:.6e}, {value:.4g}" for when, value in points]
    lines = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"b{name} {node} 0 v = pwl(time, " + ",\n+ ".join(lines) + ")"


def kept_corners(time, value, tolerance):
    """Indices of the samples to keep so that straight lines between them stay within tolerance of every sample.

    A line from the last kept sample grows to the next sample while its slope passes within tolerance of every
    sample on the way; otherwise the sample before is kept and the next line starts there.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise LaneError("a replayed trace needs at least two samples at rising times")
    kept = [0]
    anchor, upper, lower = 0, np.inf, -np.inf
    for index in range(1, time.size):
        slope = (value[index] - value[anchor]) / (time[index] - time[anchor])
        if not lower <= slope <= upper:
            anchor = index - 1
            kept.append(anchor)
            upper, lower = np.inf, -np.inf
        span = time[index] - time[anchor]
        upper = min(upper, (value[index] + tolerance - value[anchor]) / span)
        lower = max(lower, (value[index] - tolerance - value[anchor]) / span)
    kept.append(time.size - 1)
    return np.array(kept)


def terminal_records(waves, vdd):
    """The transmitter's voltage at each coil terminal after its isolated rise and fall, from a pulse-deck run.

    Returns the record axis (s from the edge at the pulse generator's input), the idle level of each terminal
    and each terminal's rise and fall records less that level, tapered to zero at their ends.
    """
    for name in ("time", "v(din)", "v(tx_p)", "v(tx_n)"):
        if name not in waves:
            raise LaneError(f"the pulse run has no {name}")
    time = waves["time"]
    launches, directions = input_edges(time, waves["v(din)"], vdd / 2)
    if directions.tolist() != [1, -1]:
        raise LaneError(f"the pulse run has {launches.size} data edges, not one rise and one fall")
    rise, fall = launches
    axis = np.arange(-RECORD_BEFORE, RECORD_AFTER + REPLAY_STEP / 2, REPLAY_STEP)
    if rise + axis[0] < time[0] or fall + axis[-1] > time[-1] or rise + axis[-1] > fall + axis[0]:
        raise LaneError("the pulse run is too short for the terminal records")
    taper = np.clip((axis[-1] - axis) / RECORD_TAPER, 0.0, 1.0)
    idle, records = {}, {}
    for terminal in ("tx_p", "tx_n"):
        trace = waves[f"v({terminal})"]
        idle[terminal] = float(np.interp(rise + axis[0], time, trace))
        settled = float(np.interp(fall + axis[0], time, trace))
        if abs(settled - idle[terminal]) > IDLE_MISMATCH:
            raise LaneError(f"{terminal} stands {1e3 * (settled - idle[terminal]):.1f} mV from its idle level "
                            "before the fall, so the rise had not settled")
        records[terminal] = {edge: (np.interp(when + axis, time, trace) - idle[terminal]) * taper
                             for edge, when in (("rise", rise), ("fall", fall))}
    return axis, idle, records


def aggressor_drive(records, launches, directions, stop):
    """Corners of each terminal's voltage for an aggressor whose transitions start at launches:
    v(t) = v_idle + sum over k of h_(d_k)(t - t_k)."""
    axis, idle, responses = records
    time = np.arange(0.0, stop + REPLAY_STEP / 2, REPLAY_STEP)
    drive = {}
    for terminal in ("tx_p", "tx_n"):
        value = idle[terminal] + superposed_input(time, launches, directions, axis, responses[terminal])
        kept = kept_corners(time, value, REPLAY_TOLERANCE)
        drive[terminal] = list(zip(time[kept], value[kept]))
    return drive


def nrz_edges(points, level):
    """Times and directions at which a stream drawn by nrz_points crosses level, found as the lane's runs find
    the pulse generator's input edges."""
    times, values = np.array(points, dtype=float).T
    return input_edges(times, values, level)


def netlist_with_standins(source, target, standins):
    """Copy the cells' netlist, replacing each named block by its behavioural stand-in."""
    with open(source) as handle:
        text = handle.read()
    for block in standins:
        pattern = re.compile(rf"^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
        text = pattern.sub("", text)
        with open(os.path.join(ROOT, "benches", "standins", block + ".sp")) as handle:
            text += "\n" + handle.read()
    with open(target, "w") as handle:
        handle.write(text)


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for name in OSDI:
            handle.write(f"osdi '{os.path.join(KIT, 'libs.tech/ngspice/osdi', name)}'\n")


def check_log(log_path, deck_name, returncode):
    with open(log_path) as handle:
        output = handle.read()
    fatal = [line for line in output.splitlines()
             if re.search(r"\berror\b|doAnalyses|singular|timestep too small|aborted", line, re.I)
             and "measure" not in line.lower()]
    if returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit code {returncode}"
        raise LaneError(f"{deck_name} failed: {detail} (see {log_path})")


# Solver settings and cost
# Trapezoidal integration with trtol 20 takes about half of gear's Newton iterations, and its edges and lobes sit
# nearer a converged run than gear's do. A step limit above 20 ps moved the rebuilt clock by tens of ps.
# The clocked-inverter flip-flops leave one node of each flip-flop floating while the clocks stand still at the
# operating point, which failed gmin and source stepping in one fast-corner run. rshunt gives every node a DC
# path of 1e12 ohm, far above any junction leakage in the lane.
INTEGRATION = ".options method=trap reltol=1e-3 trtol=20 rshunt=1e12"
# With the strobe line's off plates floating, Newton, gmin and source stepping each found or missed the
# operating point depending on reltol and the integration method. A 4 ns transient with every source held at
# its start value found it where they failed, so the lane starts from that.
OPERATING_POINT = "optran 0 0 0 20p 4n 0"
MAX_STEP = 20e-12
COST_FIELDS = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
               "iterations": "Transient iterations", "load_s": "Transient load time",
               "analysis_s": "Transient analysis time"}


def solver_cost(log_path):
    """Time points, rejections, Newton iterations and device-load share of one transient, from rusage all."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise LaneError(f"cannot read {log_path}: {error}") from error
    cost = {}
    for key, label in COST_FIELDS.items():
        found = re.findall(rf"^{label}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise LaneError(f"{log_path} has no '{label}' line from rusage")
        cost[key] = float(found[-1])
    if cost["points"] <= 0 or cost["analysis_s"] <= 0 or cost["load_s"] > cost["analysis_s"]:
        raise LaneError(f"{log_path} has an inconsistent rusage report")
    cost["load_share"] = cost["load_s"] / cost["analysis_s"]
    return cost


def patterns_covered(windows):
    """Distinct PRBS7 patterns (seven-bit words) that lie wholly inside the compared bits of some run."""
    seen = set()
    for bits in windows:
        bits = [int(bit) for bit in bits]
        for start in range(len(bits) - PATTERN_LENGTH + 1):
            seen.add(tuple(bits[start:start + PATTERN_LENGTH]))
    return len(seen)


def run_ngspice(jobs, limit_s):
    """Run one single-threaded ngspice a job, side by side; each job is (folder, deck name, deck text)."""
    before = os.times()
    wall = time.time()
    running = []
    for folder, deck_name, text in jobs:
        os.makedirs(folder, exist_ok=True)
        write_spiceinit(folder)
        with open(os.path.join(folder, deck_name), "w") as handle:
            handle.write(text)
        log_path = os.path.join(folder, deck_name[:-3] + ".log")
        output = open(log_path, "w")
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        running.append((process, output, log_path, deck_name))
    try:
        for process, output, log_path, deck_name in running:
            remaining = max(1.0, limit_s - (time.time() - wall))
            try:
                process.wait(timeout=remaining)
            except subprocess.TimeoutExpired as error:
                raise LaneError(f"{deck_name} ran past {limit_s} s") from error
            output.close()
    finally:
        for process, _, _, _ in running:
            if process.poll() is None:
                process.kill()
    for process, _, log_path, deck_name in running:
        check_log(log_path, deck_name, process.returncode)
    after = os.times()
    used = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return time.time() - wall, used


# Deck
def deck_text(env, netlist, codes, stop, paths):
    vdd = env["vdd"]
    threshold = bits_of(codes["threshold"], 5)
    trims = [bits_of(code & 0x1F, 5) for code in codes["trims"]]
    strength = bits_of(STRENGTH_CODE, 3)
    width = bits_of(codes["width"], 2)
    sent = codes["sent"]
    lines = [f"* echocoil lane, {env['corner']} corner",
             f".include {env['header']}",
             f".include {netlist}",
             f".include {STDCELLS}",
             f".include {paths.channel}",
             f".include {paths.frontend}",
             "",
             "* die supplies and grounds",
             "vtx vdd 0 {vdd}",
             "vrx vdd_rx vss_rx {vdd_rx}",
             "vground_rx vss_rx 0 0",
             "vbench vdd_bench 0 {vdd}",
             ]

    # Supply sense per block
    lines.append("")
    lines.append("* supply sense per block")
    for block in DATA_PATH + CLOCK_PATH:
        rail = "vdd_rx" if block in RECEIVE_SUPPLIES else "vdd"
        lines.append(f"vsense_{block} {rail} vdd_{block} 0")

    # Transmit phases and forwarded clock through kit cells. The serialiser's rise and fall balance is set with
    # these edges: with 60 ps ramps at its phase inputs, its rising output edges came 6 to 13 ps earlier against
    # its falling ones.
    lines += ["", "* quarter-rate phases and forwarded clock through kit buffers"]
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = START + index * UI
        lines.append(f"vphase_{name} phase_{name} 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                     f"{QUARTER / 2 - EDGE:.4e} {QUARTER:.4e})")
        lines.append(f"xphase_{name} {name} phase_{name} vdd_bench 0 sg13g2_buf_4")
    lines.append(f"vforward forward 0 pulse(0 {{vdd}} {START:.4e} {EDGE:.3e} {EDGE:.3e} {UI - EDGE:.4e} {2 * UI:.4e})")
    lines.append("xforward clock_tx forward vdd_bench 0 sg13g2_buf_4")

    # The 8:4 stage's registers launch on ck0; the nibble changes a clock-to-Q after it. Only the capture on
    # ck270 sees its edges, long after they settle, so it needs no driver of its own.
    lines += ["", "* nibble, changing as the 8:4 stage's registers on ck0 would"]
    nibbles = len(sent) // 4
    for bit in range(4):
        stream = [sent[4 * n + bit] for n in range(nibbles)]
        lines.append(stimulus(f"nibble{bit}", f"d{bit}", nrz_points(stream, START + NIBBLE_LAUNCH, QUARTER, vdd)))

    # Victim transmitter
    lines += ["", "* victim transmitter",
              "xserialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd_serialiser 0 serialiser",
              f"xpulse dout {tie(width[0], 'vdd', '0')} {tie(width[1], 'vdd', '0')} up dn vdd_pulse_generator 0 "
              "pulse_generator",
              f"xbridge up dn {' '.join(tie(b, 'vdd', '0') for b in strength)} tx_p tx_n vdd_hbridge 0 hbridge"]

    # Aggressor coils, driven at both terminals with the transistor transmitter's recorded voltages
    lines += ["", "* aggressor coils on their own PRBS7 seeds: the terminal voltages of the code-7 transmitter at the",
              "* lane's width code after each edge, from this bench's pulse run, placed at each transition of",
              "* aggressorN_din"]
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        points = nrz_points(prbs7(len(sent), seed), START + codes["tx_delay"], UI, vdd)
        lines.append(stimulus(f"aggressor{index}", f"aggressor{index}_din", points))
        launches, directions = nrz_edges(points, vdd / 2)
        drive = aggressor_drive(codes["aggressor_records"], launches, directions, stop)
        for terminal, node in (("tx_p", f"ag{index}_p"), ("tx_n", f"ag{index}_n")):
            lines.append(stimulus(f"ag{index}_{terminal}", node, drive[terminal]))

    # Forwarded clock transmitter
    lines += ["", "* forwarded clock transmitter, short on-time, full strength",
              "xclock_pulse clock_tx clock_up clock_dn vdd_clock_pulse_generator 0 clock_pulse_generator",
              "xclock_bridge clock_up clock_dn ckt_p ckt_n vdd_clock_hbridge 0 clock_hbridge"]

    # Channel
    lines += ["", "* coupled coils",
              "xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n 0 vss_rx coupled_coils"]

    # Receive clock path
    lines += ["", "* receive clock path",
              "xclock_termination ckr_p ckr_n vdd_clock_termination vss_rx termination",
              "xclock_receiver ckr_p ckr_n ck vdd_clock_receiver vss_rx clock_receiver",
              f"xstrobe ck {strobe_ties(codes['strobe'], 'vdd_rx', 'vss_rx')} ck_strobe vdd_strobe_line vss_rx "
              "strobe_line",
              "xbuffers ck_strobe ck_even ck_odd rck0 rck90 rck180 rck270 vdd_clock_buffers vss_rx clock_buffers"]

    # Receive data path
    trim_nets = " ".join(tie(b, "vdd_rx", "vss_rx") for trim in trims for b in trim)
    lines += ["", "* receive front end and deserialiser",
              f"xfrontend rx_p rx_n ck_even ck_odd {trim_nets} "
              f"{' '.join(tie(b, 'vdd_rx', 'vss_rx') for b in threshold)} nrz dec0 dec1 dec2 dec3 "
              "vdd_termination vdd_strongarm vdd_nrz_latch vss_rx rx_frontend",
              "xdeserialiser nrz dec0 dec1 dec2 dec3 vss_rx vss_rx vss_rx rck0 rck90 rck180 rck270 "
              "q0 q1 q2 q3 ck_nibble vdd_deserialiser vss_rx deserialiser"]

    # 4:8 stage inputs
    lines += ["", "* 4:8 stage inputs"]
    for net in ["q0", "q1", "q2", "q3", "ck_nibble"]:
        lines.append(f"xload_{net} {net} vss_rx cparasitic c=5f")

    saved = ["v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(ck_nibble)", "v(rx_p)", "v(rx_n)", "v(ck_even)", "v(ck_odd)",
             "v(nrz)", "v(dout)", "v(ck)", "v(aggressor1_din)", "v(aggressor2_din)"]
    saved += [f"i(vsense_{block})" for block in DATA_PATH + CLOCK_PATH]
    lines += ["", ".save " + " ".join(saved),
              INTEGRATION,
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              OPERATING_POINT,
              f"tran 1p {stop:.4e} 0 {MAX_STEP:.3e}",
              "rusage all",
              "write lane.raw " + " ".join(saved),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def crossings(time_axis, value, level, direction):
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1]] if direction > 0 else change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    return time_axis[change] + (level - v0) * (time_axis[change + 1] - time_axis[change]) / (v1 - v0)


def model_bench():
    """The model bench's script, loaded as a module so that this bench can repeat its work."""
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def folded_eye(waves, sent, threshold, vdd, stop):
    """Eye width at the threshold and main-lobe peak, folded from one PRBS run's comparator input.

    Each bit is folded from its start at the serialiser output, so the fold holds the pulse generator, bridge
    and coil delay whatever the serialiser's latency.
    """
    starts = bit_starts(waves["time"], waves["v(dout)"], vdd / 2, sent, UI, SETTLE, stop - UI)
    keep = (starts >= SETTLE) & (starts + FOLD_SPAN <= stop)
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    offsets, margin = folded_margin(waves["time"], difference, starts[keep], sent[keep], threshold, FOLD_SPAN,
                                    FOLD_STEP)
    peak = folded_peak(waves["time"], difference, starts[keep], sent[keep], FOLD_SPAN, FOLD_STEP)
    return offsets, margin, peak


def model_folded_margin(waves, sent, figures, threshold, vdd, stop):
    """Margin of the model's comparator input under one PRBS run's own stimulus, folded as the lane's input is.

    Every transition of the victim and of each aggressor starts where its own pulse generator's input crosses
    half the supply, so the model meets the aggressors at the lane's phase and the serialiser's edges as they
    are. Each input must first match its bit stream.
    """
    starts = bit_starts(waves["time"], waves["v(dout)"], vdd / 2, sent, UI, SETTLE, stop - UI)
    aggressors = []
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        name = f"v(aggressor{index}_din)"
        if name not in waves:
            raise LaneError(f"aggressor input {name} is missing from the raw file")
        bit_starts(waves["time"], waves[name], vdd / 2, prbs7(sent.size, seed), UI, SETTLE, stop - UI)
        aggressors.append(input_edges(waves["time"], waves[name], vdd / 2))
    keep = (starts >= SETTLE) & (starts + FOLD_SPAN <= stop)
    time_axis = np.arange(starts[keep][0], starts[keep][-1] + FOLD_SPAN + FOLD_STEP, FOLD_STEP)
    victim = input_edges(waves["time"], waves["v(dout)"], vdd / 2)
    predicted = predicted_input(time_axis, figures, victim, aggressors)
    return folded_margin(time_axis, predicted, starts[keep], sent[keep], threshold, FOLD_SPAN, FOLD_STEP)


def received_bits(waves, vdd_rx):
    time_axis = waves["time"]
    edges = crossings(time_axis, waves["v(ck_nibble)"], vdd_rx / 2, +1)
    edges = edges[edges >= SETTLE]
    if edges.size == 0:
        raise LaneError("no ck_nibble edge after settling: the receive clock is dead")
    bits = []
    for edge in edges:
        for name in ("v(q0)", "v(q1)", "v(q2)", "v(q3)"):
            bits.append(int(np.interp(edge, time_axis, waves[name]) > vdd_rx / 2))
    return np.array(bits, dtype=np.uint8), edges


def block_powers(waves, supply, start, stop):
    powers = {}
    for block in DATA_PATH + CLOCK_PATH:
        name = f"i(vsense_{block})"
        if name not in waves:
            raise LaneError(f"supply current {name} is missing from the raw file")
        rail = supply["vdd_rx"] if block in RECEIVE_SUPPLIES else supply["vdd"]
        powers[block] = (rail, charge(waves["time"], waves[name], start, stop))
    return powers


def main():
    parser = argparse.ArgumentParser(description="echocoil lane bench")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    parser.add_argument("--bits", type=int, default=BITS, help="PRBS7 bits to compare")
    parser.add_argument("--segments", type=int, default=SEGMENTS, help="PRBS7 runs side by side")
    parser.add_argument("--channel", default=os.path.join(ROOT, "channel", "coupled_coils.sp"))
    parser.add_argument("--frontend", default=os.path.join(ROOT, "blocks", "rx_frontend.sp"))
    arguments = parser.parse_args()
    env = environment()
    folder = env["dir"]
    os.makedirs(folder, exist_ok=True)
    standins = [name for name in arguments.standin.split(",") if name]
    netlist = os.path.join(folder, "lane_cells.spice")
    netlist_with_standins(env["netlist"], netlist, standins)
    if standins:
        log("behavioural stand-ins for " + ", ".join(standins) + "; this is no transistor lane")
    cpu = 0.0


    # Codes from the logic trained on the model at this corner
    log("model bench work at this corner: block runs, the model and the logic's training on its table")
    bench = model_bench()
    before = os.times()
    try:
        work = bench.train_on_model(env, netlist, os.path.join(folder, "model"),
                                    say=lambda name, value: log(f"model: {name} = {value}"))
    except bench.ERRORS as error:
        raise LaneError(f"model bench work failed: {error}") from error
    after = os.times()
    cpu += (after.children_user + after.children_system) - (before.children_user + before.children_system)
    if work is None:
        raise LaneError("the forwarded clock path gives no strobe timing, so the logic has nothing to train on")
    trained = work["trained"]
    pulse_run = os.path.join(folder, "model", "pulse", f"pulse{work['width']}.raw")
    try:
        records = terminal_records(read_raw(pulse_run), env["vdd"])
    except MeasurementError as error:
        raise LaneError(f"aggressor records from {pulse_run}: {error}") from error
    codes = {"strobe": trained["strobe"], "threshold": trained["thr"], "trims": trained["trims"],
             "width": work["width"], "tx_delay": AGGRESSOR_DELAY, "aggressor_records": records}
    threshold = work["threshold_mv"] * 1e-3
    log(f"trained codes: strobe {codes['strobe']}, threshold {codes['threshold']} ({threshold * 1e3:.1f} mV), "
        f"trims {', '.join(str(code) for code in codes['trims'])}, width {codes['width']}, strength {STRENGTH_CODE}")

    segments = arguments.segments
    per_segment = int(np.ceil(arguments.bits / segments))
    stop = SETTLE + per_segment * UI + LATENCY_MARGIN
    count = int(np.ceil(stop / UI)) + 16
    count -= count % 4

    # PRBS runs side by side, each from its own point of the PRBS7 sequence
    jobs, streams = [], []
    for segment in range(segments):
        shift = SEGMENT_SHIFT * segment
        sent = prbs7(count + shift, VICTIM_SEED)[shift:]
        streams.append(sent)
        segment_codes = dict(codes, sent=sent)
        jobs.append((os.path.join(folder, f"segment{segment}"), "lane.sp",
                     deck_text(env, netlist, segment_codes, stop, arguments)))
    log(f"PRBS7 runs: {segments} of {per_segment} bits each, to {stop * 1e9:.0f} ns")
    wall, used = run_ngspice(jobs, 7200)
    cpu += used

    # Report where the time went
    for segment in range(segments):
        cost = solver_cost(os.path.join(folder, f"segment{segment}", "lane.log"))
        log(f"segment {segment} solver: {cost['points']:.0f} time points ({cost['points'] * UI / stop:.0f} a UI), "
            f"{cost['rejected']:.0f} rejected, {cost['iterations'] / cost['points']:.2f} Newton iterations a point, "
            f"device load {100 * cost['load_share']:.0f}% of {cost['analysis_s']:.0f} s")

    errors, bits, drawn, span, windows, margins, peaks, predicted = 0, 0, {}, 0.0, [], [], [], []
    for segment, sent in enumerate(streams):
        waves = read_raw(os.path.join(folder, f"segment{segment}", "lane.raw"))
        offsets, margin, peak = folded_eye(waves, sent, threshold, env["vdd"], stop)
        margins.append(margin)
        peaks.append(peak)

        # The model's prediction of this very run, since the worst case meets other crosstalk
        model_offsets, margin = model_folded_margin(waves, sent, work["figures"], threshold, env["vdd"], stop)
        predicted.append(margin)
        try:
            received, edges = received_bits(waves, env["vdd_rx"])
        except LaneError as error:
            received, edges = np.zeros(0, dtype=np.uint8), np.array([SETTLE])
            log(f"segment {segment}: {error}")
        if received.size < per_segment:
            # A dead or short receive clock loses the bits it never delivered: each counts as an error.
            found = per_segment
            log(f"segment {segment}: only {received.size} bits received after settling; all {per_segment} count "
                "as errors")
        else:
            offset = find_offset(sent, received, 0, sent.size - per_segment, min(SEARCH_SPAN, per_segment))
            found = count_errors(sent, received, offset, per_segment)
            windows.append(sent[offset:offset + per_segment])
            log(f"segment {segment}: received bit 0 is sent bit {offset}; {found} errors in {per_segment} bits")
        errors += found
        bits += per_segment

        # Supply charge over the compared bits
        start = edges[0]
        finish = start + per_segment * UI
        for block, (rail, amount) in block_powers(waves, env, start, finish).items():
            drawn[block] = (rail, drawn.get(block, (rail, 0.0))[1] + amount)
        span += finish - start

    # A run that lost its receive clock already counts all its bits as errors, so only a short cover with every
    # run alive means the segments are placed wrongly.
    covered = patterns_covered(windows)
    log(f"the compared bits hold {covered} of the 127 PRBS7 patterns")
    if covered < 127 and len(windows) == segments:
        raise LaneError(f"the compared bits hold only {covered} of the 127 PRBS7 patterns")

    # Model against transistors at the trained threshold
    lane_eye, _ = eye_width(offsets, np.min(margins, axis=0))
    lane_peak = float(np.median(peaks))
    model = analyse(work["figures"], threshold_mv=threshold * 1e3)
    if lane_eye <= 0 or lane_peak <= 0:
        raise LaneError(f"the lane's folded eye is {lane_eye * 1e12:.0f} ps and its lobe {lane_peak * 1e3:.1f} mV, "
                        "so the model has nothing to be compared with")
    peak_error = abs(model["peak_mv"] - lane_peak * 1e3) / (lane_peak * 1e3) * 100

    # Judge the window on the model's prediction of the same runs
    stimulus_eye, _ = eye_width(model_offsets, np.min(predicted, axis=0))
    window_error = abs(stimulus_eye - lane_eye) / lane_eye * 100

    energy = sum(energy_per_bit_pj(drawn[block][0], [drawn[block][1]], bits) for block in DATA_PATH)
    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {bits}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    for block in DATA_PATH + CLOCK_PATH:
        rail, amount = drawn[block]
        print(f"power_{block}_uw = {rail * amount / span * 1e6:.2f}")
    print(f"peak_error_pct = {peak_error:.2f}")
    print(f"window_error_pct = {window_error:.2f}")
    print(f"lane_peak_mv = {lane_peak * 1e3:.2f}")
    print(f"model_peak_mv = {model['peak_mv']:.2f}")
    print(f"lane_eye_ps = {lane_eye * 1e12:.1f}")
    print(f"model_eye_ps = {model['eye_ps']:.1f}")
    print(f"model_lane_stimulus_eye_ps = {stimulus_eye * 1e12:.1f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    for name in ("strobe", "threshold", "width"):
        print(f"{name}_code = {codes[name]}")
    for index, code in enumerate(codes["trims"]):
        print(f"trim{index}_code = {code}")
    print(f"prbs_patterns = {covered}")
    print(f"cpu_s_per_bit = {used / (segments * stop / UI):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    log(f"PRBS runs took {wall:.0f} s of wall time")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasurementError) as error:
        print(f"lane: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
