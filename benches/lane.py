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
PACKAGE = os.path.join(ROOT, "benches", "package.sp")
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
# The aggressor bridges' output resistance is fitted where both low sides hold the coil, from RELEASE_GUARD after
# up and dn fall and while the tail current is above CURRENT_FLOOR of its peak. For about 250 ps after the
# release the side that had sunk the current still stands up to 0.7 V above ground, which read 39 to 40 ohm
# with a 100 ps guard at typical against 25.4 to 26.0 ohm from guards of 300 and 400 ps.
RELEASE_GUARD = 300e-12
CURRENT_FLOOR = 0.05
MINIMUM_FIT_SAMPLES = 20
FIT_STEP = 2e-12

# Bench sources enter a die through their own source resistance and a pad.
SOURCE_OHMS = 50
NIBBLE_LOAD = "15f"

# Ground-offset runs: the receiving die's board return moved against the bench reference
OFFSET_EDGE = 100e-12
OFFSET_PERIOD = 50e-9
OFFSET_FIRST = 30e-9
DISTURBANCE_STEP = 1e-12

# Fold the comparator input over four UIs after each bit's start at the serialiser output.
FOLD_SPAN = 4 * UI
FOLD_STEP = 1e-12

# Data path and shared clock path supplies
DATA_PATH = ["serialiser", "pulse_generator", "hbridge", "termination", "strongarm", "nrz_latch",
             "deserialiser", "strobe_line", "clock_buffers"]
CLOCK_PATH = ["clock_pulse_generator", "clock_hbridge", "clock_termination", "clock_receiver"]
# On-die rails at the victim's bridge and at the front end, and each die's ground
SUPPLY_NODES = ("vdd_hbridge", "vss", "vdd_strongarm", "vss_rx")
RECEIVE_SUPPLIES = {"termination", "strongarm", "nrz_latch", "deserialiser", "strobe_line", "clock_buffers",
                    "clock_termination", "clock_receiver"}


# The deserialiser's samplers: their clocks and their shared data input
SAMPLER_CLOCKS = ("xdeserialiser.ck0_local", "xdeserialiser.ck90_local", "xdeserialiser.ck180_local",
                  "xdeserialiser.ck270_local")
SAMPLER_DATA = "xdeserialiser.data_n"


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


def stimulus(name, node, points, reference="0"):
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
    return f"b{name} {node} {reference} v = pwl(time, " + ",\n+ ".join(lines) + ")"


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


TERMINAL_CURRENTS = {"tx_p": "i(vcoil)", "tx_n": "i(vcoil_n)"}


def terminal_traces(waves):
    """Each coil terminal's voltage against the transmitting die's own ground, and the current into the coil there."""
    for name in ("time", "v(din)", "v(vss)", "v(tx_p)", "v(tx_n)", *TERMINAL_CURRENTS.values()):
        if name not in waves:
            raise LaneError(f"the pulse run has no {name}")
    ground = waves["v(vss)"]
    return {terminal: (waves[f"v({terminal})"] - ground, waves[current])
            for terminal, current in TERMINAL_CURRENTS.items()}


def bridge_output_resistance(waves, vdd):
    """Output resistance of the code-7 bridge at idle, from a pulse-deck run.

    Where up and dn are both low the low sides hold each terminal, whose open-circuit voltage is then the die's
    ground, so the terminal voltage is -R times the current into the coil while the tail of each pulse decays.
    R is the least-squares fit over both terminals on a uniform grid.
    """
    for name in ("v(up)", "v(dn)"):
        if name not in waves:
            raise LaneError(f"the pulse run has no {name}")
    traces = terminal_traces(waves)
    time = waves["time"]
    grid = np.arange(time[0], time[-1], FIT_STEP)
    ground = np.interp(grid, time, waves["v(vss)"])
    idle = np.ones(grid.size, dtype=bool)
    for name in ("v(up)", "v(dn)"):
        drive = np.interp(grid, time, waves[name]) - ground
        idle &= drive < vdd / 2
        for release in crossings(time, waves[name] - waves["v(vss)"], vdd / 2, -1):
            idle &= ~((grid >= release) & (grid < release + RELEASE_GUARD))
    voltages, currents = [], []
    for voltage, current in traces.values():
        voltage = np.interp(grid, time, voltage)
        current = np.interp(grid, time, current)
        floor = CURRENT_FLOOR * np.max(np.abs(current))
        keep = idle & (np.abs(current) > floor)
        voltages.append(voltage[keep])
        currents.append(current[keep])
    voltage, current = np.concatenate(voltages), np.concatenate(currents)
    if voltage.size < MINIMUM_FIT_SAMPLES:
        raise LaneError(f"the pulse run has {voltage.size} idle samples with coil current to fit the bridge's "
                        f"output resistance, at least {MINIMUM_FIT_SAMPLES} are needed")
    resistance = -float(np.dot(voltage, current) / np.dot(current, current))
    if not resistance > 0:
        raise LaneError(f"the bridge's fitted output resistance is {resistance:.2f} ohm")
    return resistance


def terminal_records(waves, vdd, resistance):
    """The transmitter's open-circuit voltage at each coil terminal after its isolated rise and fall, from a
    pulse-deck run, for a replay through its output resistance.

    The open-circuit voltage is the terminal voltage plus resistance times the current into the coil, so that
    through that resistance the replayed terminal stays at the recorded voltage while nothing else couples in.
    Returns the record axis (s from the edge at the pulse generator's input), the idle level of each terminal
    and each terminal's rise and fall records less that level, tapered to zero at their ends.
    """
    traces = terminal_traces(waves)
    time = waves["time"]
    launches, directions = input_edges(time, waves["v(din)"] - waves["v(vss)"], vdd / 2)
    if directions.tolist() != [1, -1]:
        raise LaneError(f"the pulse run has {launches.size} data edges, not one rise and one fall")
    rise, fall = launches
    axis = np.arange(-RECORD_BEFORE, RECORD_AFTER + REPLAY_STEP / 2, REPLAY_STEP)
    if rise + axis[0] < time[0] or fall + axis[-1] > time[-1] or rise + axis[-1] > fall + axis[0]:
        raise LaneError("the pulse run is too short for the terminal records")
    taper = np.clip((axis[-1] - axis) / RECORD_TAPER, 0.0, 1.0)
    idle, records = {}, {}
    for terminal, (voltage, current) in traces.items():
        trace = voltage + resistance * current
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
        text, found = pattern.subn("", text)
        # The drawn front end comes in flat from its extraction, so its comparators and latch can't be swapped
        if not found:
            raise LaneError(f"{block} is not a subcircuit of its own in the cells' netlist, so it has no stand-in")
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
# its start value found it where they failed, so the lane starts from that. The transient must outlast the ringing
# of the bond inductance against each die's decoupling (about 120 MHz, settled in about 30 ns): a 4 ns one left
# both supplies at 1.63 V at slow, and they rang down to 0.89 V and back through the first compared bits.
OPERATING_POINT = "optran 0 0 0 50p 48n 0"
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


# Supplies, pads and bench sources
def die_supplies(transmit=True, receive=True, ground_offset="0"):
    """Each die's bench supply on the board, reaching the die through its own package, with decoupling on the die.

    The transmitting die's board ground is the bench reference. The receiving die's board return reaches it
    through vreturn_rx, whose value moves that die's ground against the other's (0 in every normal run).
    """
    lines = []
    if transmit:
        lines += ["* transmitting die: board supply, package and decoupling",
                  "vtx board_vdd 0 {vdd}",
                  "xpackage board_vdd 0 vdd vss die_package",
                  "xdecoupling vdd vss decoupling"]
    if receive:
        lines += ["* receiving die: board supply and return, package and decoupling",
                  f"vreturn_rx board_vss_rx 0 {ground_offset}",
                  "vrx board_vdd_rx board_vss_rx {vdd_rx}",
                  "xpackage_rx board_vdd_rx board_vss_rx vdd_rx vss_rx die_package",
                  "xdecoupling_rx vdd_rx vss_rx decoupling"]
    return lines


def padded_clock(name, node, wave, board_ground, die_supply, die_ground, cell="sg13g2_buf_4"):
    """A bench clock on the board, through its source resistance, a bond and pad, then a kit buffer on the die."""
    return [f"v{name} {name}_source {board_ground} {wave}",
            f"r{name} {name}_source {name}_board {SOURCE_OHMS}",
            f"xpad_{name} {name}_board {name}_pad {die_ground} signal_pad",
            f"x{name} {node} {name}_pad {die_supply} {die_ground} {cell}"]


def clock_wave(level, delay, high, period):
    return f"pulse(0 {level} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high - EDGE:.4e} {period:.4e})"


def ground_offset_source(shape, level):
    """vreturn_rx's value for a ground-offset run: a DC offset, or steps of level every OFFSET_PERIOD."""
    if shape == "none":
        return "0"
    if shape == "dc":
        return f"{level:.4g}"
    if shape == "step":
        return (f"pulse(0 {level:.4g} {OFFSET_FIRST:.4e} {OFFSET_EDGE:.3e} {OFFSET_EDGE:.3e} "
                f"{OFFSET_PERIOD - OFFSET_EDGE:.4e} {2 * OFFSET_PERIOD:.4e})")
    raise LaneError(f"no ground offset of shape {shape}")


# Deck
def deck_text(env, netlist, codes, stop, paths, ground_offset="0"):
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
             f".include {PACKAGE}",
             ""]
    lines += die_supplies(ground_offset=ground_offset)

    # Supply sense per block
    lines.append("")
    lines.append("* supply sense per block")
    for block in DATA_PATH + CLOCK_PATH:
        rail = "vdd_rx" if block in RECEIVE_SUPPLIES else "vdd"
        lines.append(f"vsense_{block} {rail} vdd_{block} 0")

    # Transmit phases and forwarded clock through kit cells. The serialiser's rise and fall balance is set with
    # these edges: with 60 ps ramps at its phase inputs, its rising output edges came 6 to 13 ps earlier against
    # its falling ones.
    lines += ["", "* quarter-rate phases and forwarded clock from the board, through pads and kit buffers"]
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        wave = clock_wave("{vdd}", START + index * UI, QUARTER / 2, QUARTER)
        lines += padded_clock(f"phase_{name}", name, wave, "0", "vdd", "vss")
    lines += padded_clock("forward", "clock_tx", clock_wave("{vdd}", START, UI, 2 * UI), "0", "vdd", "vss")

    # The 8:4 stage's registers launch on ck0; the nibble changes a clock-to-Q after it. Only the capture on
    # ck270 sees its edges, long after they settle.
    lines += ["", "* nibble, changing as the 8:4 stage's registers on ck0 would, through kit buffers"]
    nibbles = len(sent) // 4
    for bit in range(4):
        stream = [sent[4 * n + bit] for n in range(nibbles)]
        lines.append(stimulus(f"nibble{bit}", f"nibble{bit}", nrz_points(stream, START + NIBBLE_LAUNCH, QUARTER, vdd),
                              reference="vss"))
        lines.append(f"xnibble{bit} d{bit} nibble{bit} vdd vss sg13g2_buf_2")
        lines.append(f"xwire_d{bit} d{bit} vss cparasitic c={NIBBLE_LOAD}")

    # Victim transmitter
    lines += ["", "* victim transmitter",
              "xserialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd_serialiser vss serialiser",
              f"xpulse dout {tie(width[0], 'vdd', 'vss')} {tie(width[1], 'vdd', 'vss')} up dn vdd_pulse_generator "
              "vss pulse_generator",
              f"xbridge up dn {' '.join(tie(b, 'vdd', 'vss') for b in strength)} tx_p tx_n vdd_hbridge vss hbridge"]

    # Aggressor coils, each terminal driven through the bridge's output resistance from its open-circuit voltage
    resistance = codes["aggressor_ohms"]
    lines += ["", "* aggressor coils on their own PRBS7 seeds: the open-circuit voltages of the code-7 transmitter at",
              "* the lane's width code after each edge, from this bench's pulse run, placed at each transition of",
              f"* aggressorN_din, behind the bridge's output resistance of {resistance:.2f} ohm from the same run"]
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        points = nrz_points(prbs7(len(sent), seed), START + codes["tx_delay"], UI, vdd)
        lines.append(stimulus(f"aggressor{index}", f"aggressor{index}_din", points))
        launches, directions = nrz_edges(points, vdd / 2)
        drive = aggressor_drive(codes["aggressor_records"], launches, directions, stop)
        for terminal, node in (("tx_p", f"ag{index}_p"), ("tx_n", f"ag{index}_n")):
            lines.append(stimulus(f"ag{index}_{terminal}", f"{node}_open", drive[terminal], reference="vss"))
            lines.append(f"rag{index}_{terminal} {node}_open {node} {resistance:.4g}")

    # Forwarded clock transmitter
    lines += ["", "* forwarded clock transmitter, short on-time, full strength",
              "xclock_pulse clock_tx clock_up clock_dn vdd_clock_pulse_generator vss clock_pulse_generator",
              "xclock_bridge clock_up clock_dn ckt_p ckt_n vdd_clock_hbridge vss clock_hbridge"]

    # Channel
    lines += ["", "* coupled coils",
              "xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n vss vss_rx coupled_coils"]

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
    saved += [f"v({node})" for node in SUPPLY_NODES + SAMPLER_CLOCKS + (SAMPLER_DATA,)]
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


def on_die(waves, name, ground):
    """A node's voltage against its own die's ground."""
    for key in (f"v({name})", f"v({ground})"):
        if key not in waves:
            raise LaneError(f"{key} is missing from the raw file")
    return waves[f"v({name})"] - waves[f"v({ground})"]


def supply_droop(waves, rail, ground, nominal, start, stop):
    """Largest fall of a die's on-die supply (rail against its own ground) below its bench setting, in start
    to stop."""
    supply = on_die(waves, rail, ground)
    time_axis = waves["time"]
    inside = (time_axis >= start) & (time_axis <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise LaneError(f"no samples of {rail} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    ends = np.interp([start, stop], time_axis, supply)
    return float(nominal - min(np.min(supply[inside]), np.min(ends)))


def disturbance(reference, moved, start, stop):
    """Largest difference of the comparator input (rx_p - rx_n) of a run from that of its reference run, in
    start to stop."""
    traces = []
    for waves in (reference, moved):
        for name in ("time", "v(rx_p)", "v(rx_n)"):
            if name not in waves:
                raise LaneError(f"{name} is missing from a ground-offset run's raw file")
        if waves["time"][0] > start or waves["time"][-1] < stop or stop <= start:
            raise LaneError(f"a ground-offset run does not span {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        traces.append(waves)
    grid = np.arange(start, stop, DISTURBANCE_STEP)
    difference = [np.interp(grid, waves["time"], waves["v(rx_p)"] - waves["v(rx_n)"]) for waves in traces]
    return float(np.max(np.abs(difference[1] - difference[0])))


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
    starts = bit_starts(waves["time"], on_die(waves, "dout", "vss"), vdd / 2, sent, UI, SETTLE, stop - UI)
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
    dout = on_die(waves, "dout", "vss")
    starts = bit_starts(waves["time"], dout, vdd / 2, sent, UI, SETTLE, stop - UI)
    aggressors = []
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        name = f"v(aggressor{index}_din)"
        if name not in waves:
            raise LaneError(f"aggressor input {name} is missing from the raw file")
        bit_starts(waves["time"], waves[name], vdd / 2, prbs7(sent.size, seed), UI, SETTLE, stop - UI)
        aggressors.append(input_edges(waves["time"], waves[name], vdd / 2))
    keep = (starts >= SETTLE) & (starts + FOLD_SPAN <= stop)
    time_axis = np.arange(starts[keep][0], starts[keep][-1] + FOLD_SPAN + FOLD_STEP, FOLD_STEP)
    victim = input_edges(waves["time"], dout, vdd / 2)
    predicted = predicted_input(time_axis, figures, victim, aggressors)
    return folded_margin(time_axis, predicted, starts[keep], sent[keep], threshold, FOLD_SPAN, FOLD_STEP)


def received_bits(waves, vdd_rx):
    time_axis = waves["time"]
    edges = crossings(time_axis, on_die(waves, "ck_nibble", "vss_rx"), vdd_rx / 2, +1)
    edges = edges[edges >= SETTLE]
    if edges.size == 0:
        raise LaneError("no ck_nibble edge after settling: the receive clock is dead")
    outputs = [on_die(waves, name, "vss_rx") for name in ("q0", "q1", "q2", "q3")]
    bits = []
    for edge in edges:
        for output in outputs:
            bits.append(int(np.interp(edge, time_axis, output) > vdd_rx / 2))
    return np.array(bits, dtype=np.uint8), edges


def compared_bits(waves, sent, count, vdd_rx, name):
    """Errors in count bits received in one run, the sent bits they are compared with, and the ck_nibble edges.

    A dead or short receive clock loses the bits it never delivered, so each of them counts as an error and no
    window is returned.
    """
    try:
        received, edges = received_bits(waves, vdd_rx)
    except LaneError as error:
        log(f"{name}: {error}")
        return count, None, np.array([SETTLE])
    if received.size < count:
        log(f"{name}: only {received.size} bits received after settling; all {count} count as errors")
        return count, None, edges
    offset = find_offset(sent, received, 0, sent.size - count, min(SEARCH_SPAN, count))
    found = count_errors(sent, received, offset, count)
    log(f"{name}: received bit 0 is sent bit {offset}; {found} errors in {count} bits")
    return found, sent[offset:offset + count], edges


def sampler_timing(waves, vdd_rx, start, stop):
    """Setup and hold of the deserialiser's samplers in start to stop: from the last change of their data input
    to each sampling edge, and from the edge to the next change. Also the spread of the setup over the edges
    whose last change came within one UI, which is how far the comparators' decisions move."""
    time_axis = waves["time"]
    data = on_die(waves, SAMPLER_DATA, "vss_rx")
    changes = np.sort(np.concatenate([crossings(time_axis, data, vdd_rx / 2, direction) for direction in (+1, -1)]))
    setups, holds = [], []
    for clock in SAMPLER_CLOCKS:
        edges = crossings(time_axis, on_die(waves, clock, "vss_rx"), vdd_rx / 2, +1)
        for edge in edges[(edges >= start) & (edges <= stop)]:
            before = changes[changes < edge]
            after = changes[changes > edge]
            if len(before) and len(after):
                setups.append(edge - before[-1])
                holds.append(after[0] - edge)
    if len(setups) < 4 * len(SAMPLER_CLOCKS):
        raise LaneError(f"only {len(setups)} sampling edges with a data change on both sides")
    setups = np.array(setups)
    recent = setups[setups < UI]
    if recent.size == 0:
        raise LaneError("no data change within one UI of any sampling edge")
    return float(setups.min()), float(min(holds)), float(recent.max() - recent.min())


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
    parser.add_argument("--ground-offset", type=float, default=0.0, metavar="VOLTS",
                        help="also run the lane with the receiving die's board ground moved by this much, as a DC "
                             "offset and as steps every 50 ns, against the same run without it")
    arguments = parser.parse_args()
    if arguments.ground_offset and arguments.segments != 1:
        raise LaneError("the ground-offset runs compare one PRBS run with its reference, so --segments must be 1")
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
        pulse_waves = read_raw(pulse_run)
        resistance = bridge_output_resistance(pulse_waves, env["vdd"])
        records = terminal_records(pulse_waves, env["vdd"], resistance)
    except MeasurementError as error:
        raise LaneError(f"aggressor records from {pulse_run}: {error}") from error
    log(f"aggressor coils driven through the bridge's output resistance of {resistance:.2f} ohm, fitted on the "
        f"pulse run at width code {work['width']}")
    codes = {"strobe": trained["strobe"], "threshold": trained["thr"], "trims": trained["trims"],
             "width": work["width"], "tx_delay": AGGRESSOR_DELAY, "aggressor_records": records,
             "aggressor_ohms": resistance}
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

    # The same run with the receiving die's ground moved, beside it
    shapes = ("dc", "step") if arguments.ground_offset else ()
    for shape in shapes:
        source = ground_offset_source(shape, arguments.ground_offset)
        jobs.append((os.path.join(folder, f"ground_{shape}"), "lane.sp",
                     deck_text(env, netlist, dict(codes, sent=streams[0]), stop, arguments, source)))
        log(f"ground-offset run {shape}: vreturn_rx = {source}")
    wall, used = run_ngspice(jobs, 7200)
    cpu += used

    # Report where the time went
    for place, _, _ in jobs:
        cost = solver_cost(os.path.join(place, "lane.log"))
        log(f"{os.path.basename(place)} solver: {cost['points']:.0f} time points ({cost['points'] * UI / stop:.0f} a UI), "
            f"{cost['rejected']:.0f} rejected, {cost['iterations'] / cost['points']:.2f} Newton iterations a point, "
            f"device load {100 * cost['load_share']:.0f}% of {cost['analysis_s']:.0f} s")

    errors, bits, drawn, span, windows, margins, peaks, predicted = 0, 0, {}, 0.0, [], [], [], []
    timings = []
    droops = {"vdd": [], "vdd_rx": []}
    for segment, sent in enumerate(streams):
        waves = read_raw(os.path.join(folder, f"segment{segment}", "lane.raw"))
        offsets, margin, peak = folded_eye(waves, sent, threshold, env["vdd"], stop)
        margins.append(margin)
        peaks.append(peak)

        # The model's prediction of this very run, since the worst case meets other crosstalk
        model_offsets, margin = model_folded_margin(waves, sent, work["figures"], threshold, env["vdd"], stop)
        predicted.append(margin)
        found, window, edges = compared_bits(waves, sent, per_segment, env["vdd_rx"], f"segment {segment}")
        if window is not None:
            windows.append(window)
        errors += found
        bits += per_segment

        # Supply charge and droop over the compared bits
        start = edges[0]
        finish = start + per_segment * UI
        for block, (rail, amount) in block_powers(waves, env, start, finish).items():
            drawn[block] = (rail, drawn.get(block, (rail, 0.0))[1] + amount)
        span += finish - start
        droops["vdd"].append(supply_droop(waves, "vdd_hbridge", "vss", env["vdd"], start, finish))
        droops["vdd_rx"].append(supply_droop(waves, "vdd_strongarm", "vss_rx", env["vdd_rx"], start, finish))
        timings.append(sampler_timing(waves, env["vdd_rx"], start, finish))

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
    print(f"window_threshold_error_mv = {abs(work['result']['threshold_mv'] - threshold * 1e3):.3f}")
    for name in ("strobe", "threshold", "width"):
        print(f"{name}_code = {codes[name]}")
    for index, code in enumerate(codes["trims"]):
        print(f"trim{index}_code = {code}")
    print(f"prbs_patterns = {covered}")
    print(f"droop_vdd_mv = {1e3 * max(droops['vdd']):.2f}")
    print(f"droop_vdd_rx_mv = {1e3 * max(droops['vdd_rx']):.2f}")
    print(f"aggressor_ohms = {resistance:.3f}")
    print(f"deserialiser_data_setup_ps = {1e12 * min(timing[0] for timing in timings):.1f}")
    print(f"deserialiser_data_hold_ps = {1e12 * min(timing[1] for timing in timings):.1f}")
    print(f"deserialiser_data_spread_ps = {1e12 * max(timing[2] for timing in timings):.1f}")

    # Ground-offset runs against the reference run
    if shapes:
        reference = read_raw(os.path.join(folder, "segment0", "lane.raw"))
        for shape in shapes:
            moved = read_raw(os.path.join(folder, f"ground_{shape}", "lane.raw"))
            found, _, _ = compared_bits(moved, streams[0], per_segment, env["vdd_rx"], f"ground {shape}")
            print(f"ground_{shape}_errors = {found}")
            print(f"ground_{shape}_disturbance_mv = {1e3 * disturbance(reference, moved, SETTLE, stop - UI):.3f}")
    print(f"cpu_s_per_bit = {used / (len(jobs) * stop / UI):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    log(f"PRBS runs took {wall:.0f} s of wall time")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasurementError) as error:
        print(f"lane: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
