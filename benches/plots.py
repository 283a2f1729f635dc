#!/usr/bin/env python3
"""echocoil plots"""

import argparse
import importlib.util
import json
import os
import re
import shlex
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402

from model.analysis import analyse  # noqa: E402
from model.eye import BER_TARGET, ModelError, centre  # noqa: E402
from model.figures import FigureError, at_width, load_figures, with_trims  # noqa: E402
from model.lane_eye import bit_starts, eye_width, folded_margin, input_edges  # noqa: E402
from model.lane_prediction import predicted_input  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.misalignment import CORNERS, WINDOW_TOLERANCE_UI, SweepError, bench_log, sweep, table_lines  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.spiceraw import read_raw  # noqa: E402

PLOTS = ("eye", "bathtub", "margin_scan", "training_trace")
SIZE_INCHES = (8.0, 5.0)
DPI = 100
LARGEST_BYTES = 150_000
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
MARGIN_SCAN_COLUMNS = ("strobe_code", "thr_code", "error_class")
MARGIN_SCAN_CELLS = (16, 8)
TRACE_COLUMNS = ("time_us", "step", "strobe", "thr", "trim0", "trim1", "trim2", "trim3")
# The recomputed fold must give the lane bench's own eye widths back within this much.
EYE_TOLERANCE_PS = 1.0
# BER below this is drawn at it.
BER_FLOOR = 1e-30


class PlotError(RuntimeError):
    pass


def log(message):
    print(f"plots: {message}", flush=True)


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", os.path.join(ROOT, "benches", "lane.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{what} {path} cannot be read: {error}") from None


def logged_numbers(path, keys):
    """The last `key = value` line of each key in a bench log."""
    text = read_text(path, "bench log")
    values = {}
    for key in keys:
        found = re.findall(rf"^(?:lane: model: )?{key} = (-?[0-9.]+)$", text, re.M)
        if not found:
            raise PlotError(f"bench log {path} holds no {key} line")
        values[key] = float(found[-1])
    return values


def run_commit(run):
    """Commit recorded in a run folder, or None."""
    report = os.path.join(run, "report.json")
    if os.path.exists(report):
        try:
            with open(report) as handle:
                commit = json.load(handle).get("commit")
        except (OSError, json.JSONDecodeError) as error:
            raise PlotError(f"run report {report} cannot be read: {error}") from None
        if commit:
            return str(commit)
    path = os.path.join(run, "commit")
    return read_text(path, "commit file").strip() if os.path.exists(path) else None


def netlist_kind(folder):
    """Which views the bench simulated, from the cell netlist it kept."""
    text = read_text(os.path.join(folder, "cells.spice"), "cell netlist")
    if re.search(r"^\*\s*rx_frontend, extracted", text, re.M):
        return "rx_frontend from its extracted layout, every other block schematic"
    return "every block schematic"


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)


def finish(figure, path, command, run, commit, read=None):
    """Add the foot that names the command, the run folder and the commit, then save."""
    foot = f"made by: {command}\nrun folder: {run}, commit {commit or 'not recorded in the run folder'}"
    if read:
        foot += f"\nread: {read}"
    figure.text(0.005, 0.005, foot, fontsize=5.5, va="bottom", ha="left", color="0.3")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    log(f"wrote {path} ({size / 1000:.0f} kB)")
    if size > LARGEST_BYTES:
        raise PlotError(f"{path} is {size / 1000:.0f} kB, above {LARGEST_BYTES / 1000:.0f} kB")


# Eye at the comparator input

def lane_fold(folder, lane):
    """Folded comparator input of the transistor lane and of the model under the same stimulus, at one corner."""
    command_log = os.path.join(folder, "command.log")
    values = logged_numbers(command_log, ("threshold_mv", "width_code", "lane_eye_ps", "model_eye_ps",
                                          "model_lane_stimulus_eye_ps"))
    runs = re.search(r"^lane: PRBS7 runs: (\d+) of (\d+) bits each", read_text(command_log, "bench log"), re.M)
    if not runs:
        raise PlotError(f"bench log {command_log} does not say how many PRBS7 runs the lane made")
    segments, per_segment = int(runs.group(1)), int(runs.group(2))
    header = read_text(os.path.join(folder, "header.spice"), "corner header")
    vdd = re.search(r"^\.param vdd=([0-9.]+)", header, re.M)
    if not vdd:
        raise PlotError(f"corner header in {folder} holds no vdd")
    vdd = float(vdd.group(1))
    threshold = values["threshold_mv"] * 1e-3
    figures = at_width(load_figures(os.path.join(folder, "model", "figures.json")), int(values["width_code"]))

    # Rebuild the run's timing
    ui = lane.UI
    stop = lane.SETTLE + per_segment * ui + lane.LATENCY_MARGIN
    count = int(np.ceil(stop / ui)) + 16
    count -= count % 4

    lane_traces, model_traces, lane_margins, model_margins = [], [], [], []
    for segment in range(segments):
        shift = lane.SEGMENT_SHIFT * segment
        sent = prbs7(count + shift, lane.VICTIM_SEED)[shift:]
        waves = read_raw(os.path.join(folder, f"segment{segment}", "lane.raw"))

        # Fold the lane's comparator input
        try:
            dout = lane.on_die(waves, "dout", "vss")
        except lane.LaneError as error:
            raise PlotError(f"lane run at {folder}: {error}") from None
        starts = bit_starts(waves["time"], dout, vdd / 2, sent, ui, lane.SETTLE, stop - ui)
        keep = (starts >= lane.SETTLE) & (starts + lane.FOLD_SPAN <= stop)
        difference = waves["v(rx_p)"] - waves["v(rx_n)"]
        offsets, margin = folded_margin(waves["time"], difference, starts[keep], sent[keep], threshold,
                                        lane.FOLD_SPAN, lane.FOLD_STEP)
        lane_margins.append(margin)
        lane_traces.append((waves["time"], difference, starts[keep], sent[keep]))

        # Predict the same run with the model
        aggressors = []
        for index, seed in enumerate(lane.AGGRESSOR_SEEDS, start=1):
            name = f"v(aggressor{index}_din)"
            if name not in waves:
                raise PlotError(f"aggressor input {name} is missing from the lane's raw file")
            aggressors.append(input_edges(waves["time"], waves[name], vdd / 2))
        axis = np.arange(starts[keep][0], starts[keep][-1] + lane.FOLD_SPAN + lane.FOLD_STEP, lane.FOLD_STEP)
        predicted = predicted_input(axis, figures, input_edges(waves["time"], dout, vdd / 2), aggressors)
        _, margin = folded_margin(axis, predicted, starts[keep], sent[keep], threshold, lane.FOLD_SPAN,
                                  lane.FOLD_STEP)
        model_margins.append(margin)
        model_traces.append((axis, predicted, starts[keep], sent[keep]))

    # Check the fold against the bench's own figures
    lane_eye = eye_width(offsets, np.min(lane_margins, axis=0))
    model_eye = eye_width(offsets, np.min(model_margins, axis=0))
    for name, found, key in (("lane", lane_eye[0], "lane_eye_ps"), ("model", model_eye[0],
                                                                     "model_lane_stimulus_eye_ps")):
        if abs(found * 1e12 - values[key]) > EYE_TOLERANCE_PS:
            raise PlotError(f"the {name} eye folded here is {found * 1e12:.1f} ps but {values[key]:.1f} ps in "
                            f"{command_log}")
    return {"threshold": threshold, "lane": (lane_traces, lane_eye), "model": (model_traces, model_eye),
            "model_eye_ps": values["model_eye_ps"], "ui": ui, "kind": netlist_kind(folder)}


def draw_fold(axes, traces, eye, threshold, ui):
    """Every bit's comparator input from one UI before the eye centre to one UI after it."""
    width, middle = eye
    middle = middle if np.isfinite(middle) else ui
    display = np.arange(-ui, ui, 4e-12)
    colours = {1: "tab:orange", -1: "tab:purple", 0: "0.6"}
    for time, value, starts, sent in traces:
        sign = np.diff(sent.astype(int))
        samples = np.interp(starts[1:, None] + middle + display[None, :], time, value)
        for kind in (0, 1, -1):
            rows = samples[sign == kind]
            segments = [np.column_stack((display * 1e12, row * 1e3)) for row in rows]
            axes.add_collection(LineCollection(segments, colors=colours[kind], linewidths=0.5,
                                             antialiaseds=False))
    for level in (threshold, -threshold):
        axes.axhline(level * 1e3, color="k", linewidth=0.6, linestyle="--")
    if width > 0:
        axes.axvspan(-width / 2 * 1e12, width / 2 * 1e12, color="tab:cyan", alpha=0.15)
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    axes.autoscale(axis="y")
    axes.tick_params(labelsize=6)


def plot_eye(run, path, command, commit):
    lane = lane_bench()
    folds = {}
    for corner in CORNERS:
        log(f"eye: folding the lane run at {corner}")
        folds[corner] = lane_fold(os.path.join(run, "spec", "lane", corner), lane)
    figure, axes = new_figure(2, len(CORNERS), sharex=True, sharey="col")
    for column, corner in enumerate(CORNERS):
        fold = folds[corner]
        for row, source in enumerate(("lane", "model")):
            traces, eye = fold[source]
            draw_fold(axes[row, column], traces, eye, fold["threshold"], fold["ui"])
            if source == "lane":
                title = f"{corner}, transistor lane: eye {eye[0] * 1e12:.0f} ps at {fold['threshold'] * 1e3:.1f} mV"
            else:
                title = (f"{corner}, model, same stimulus: eye {eye[0] * 1e12:.0f} ps\n"
                         f"(worst case over every pattern {fold['model_eye_ps']:.0f} ps)")
            axes[row, column].set_title(title, fontsize=6.5)
        axes[1, column].set_xlabel("time from the eye centre (ps)", fontsize=7)
    for row in range(2):
        axes[row, 0].set_ylabel("rx_p - rx_n (mV)", fontsize=7)
    kinds = sorted({fold["kind"] for fold in folds.values()})
    figure.suptitle("Comparator input folded on the serialiser's bit starts. Top: transistor lane ("
                    + "; ".join(kinds) + "). Bottom: model on that run's block figures under the lane's own "
                    "bit and aggressor edges. Orange rising, purple falling, grey quiet UIs, shaded the eye at the "
                    "dashed threshold.", fontsize=6.5, wrap=True)
    figure.subplots_adjust(left=0.08, right=0.99, top=0.86, bottom=0.2, hspace=0.3, wspace=0.18)
    finish(figure, path, command, run, commit, "spec/lane/CORNER: command.log, header.spice, model/figures.json, "
           "segment*/lane.raw")


# Bathtub of the model

def model_result(run, corner):
    """The model's analysis at the run's width code and trained trims, checked against the run's own window."""
    folder = os.path.join(run, "spec", "model", corner)
    try:
        logged = bench_log(folder)
    except SweepError as error:
        raise PlotError(str(error)) from None
    figures = at_width(load_figures(os.path.join(folder, "figures.json")), logged["width_code"])
    result = analyse(with_trims(figures, logged["trims"]), logged["window_threshold_mv"])
    if abs(result["window_ui"] - logged["window_ui"]) > WINDOW_TOLERANCE_UI:
        raise PlotError(f"the model gives {result['window_ui']:.4f} UI at {corner} here, but "
                        f"{logged['window_ui']:.4f} UI in {folder}/command.log")
    return result, netlist_kind(folder)


def plot_bathtub(run, path, command, commit):
    figure, axes = new_figure()
    kinds = set()
    for corner in CORNERS:
        result, kind = model_result(run, corner)
        kinds.add(kind)
        ui = float(result["offset_ps"].size * (result["offset_ps"][1] - result["offset_ps"][0]))
        span = result["window_span_ps"]
        middle = centre(span, ui) if span is not None else centre(result["eye_span_ps"], ui)
        if middle is None:
            raise PlotError(f"the model finds no eye at {corner}")

        # Centre each curve on its own window
        shifted = np.mod(result["offset_ps"] - middle + ui / 2, ui) - ui / 2
        order = np.argsort(shifted)
        ber = np.clip(result["ber"][order], BER_FLOOR, 1.0)
        label = (f"{corner}: window {result['window_ui']:.3f} UI, N {result['sigma_mv']:.2f} mV, "
                 f"tau_j {result['tau_j_ps']:.2f} ps, C {result['crosstalk_mv']:.1f} mV, "
                 f"threshold {result['threshold_mv']:.1f} mV")
        axes.semilogy(shifted[order] / ui, ber, color=COLOURS[corner], linewidth=1.2, label=label)
        if span is not None:
            for edge in (-1, 1):
                axes.axvline(edge * (span[1] - span[0]) / 2 / ui, color=COLOURS[corner], linestyle=":",
                             linewidth=1.0)
    axes.axhline(BER_TARGET, color="k", linewidth=0.8, linestyle="--")
    axes.text(-0.29, BER_TARGET * 3, "BER 1e-12", fontsize=7)
    axes.set_xlim(-0.3, 0.3)
    axes.set_ylim(BER_FLOOR, 1.0)
    axes.set_xlabel("strobe offset from the window centre (UI)", fontsize=8)
    axes.set_ylabel("BER estimate", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, loc="center")
    axes.set_title("Model: pulse-link BER estimate against strobe offset, window edges dotted\nBlock figures from "
                   "transistor runs with " + "; ".join(sorted(kinds)), fontsize=7.5)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.2)
    finish(figure, path, command, run, commit, "spec/model/CORNER/figures.json and command.log")


# Logic bench files

def data_lines(path, what):
    """Comment lines and data lines of a small CSV file."""
    text = read_text(path, what)
    comments, rows = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        (comments if line.startswith("#") and not rows else rows).append(line.strip())
    if not rows:
        raise PlotError(f"{what} {path} holds no header")
    return comments, rows


def read_columns(path, what, wanted):
    """Columns of a CSV file by name; every wanted column must be there and every row complete."""
    comments, rows = data_lines(path, what)
    header = rows[0].split(",")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise PlotError(f"{what} {path} has no column {', '.join(missing)} (header {rows[0]!r})")
    table = {name: [] for name in header}
    for number, line in enumerate(rows[1:], start=2):
        cells = line.split(",")
        if len(cells) != len(header):
            raise PlotError(f"{what} {path} row {number} has {len(cells)} fields, not {len(header)}")
        for name, cell in zip(header, cells):
            table[name].append(cell.strip())
    if len(rows) < 3:
        raise PlotError(f"{what} {path} holds fewer than two rows")
    return comments, table


def integers(table, name, path):
    try:
        return np.array([int(cell) for cell in table[name]])
    except ValueError:
        raise PlotError(f"{path} column {name} holds a value that is not an integer") from None


def read_margin_scan(path):
    comments, table = read_columns(path, "margin scan", MARGIN_SCAN_COLUMNS)
    trained = re.match(r"#\s*trained strobe (\d+) thr (\d+)", comments[0]) if comments else None
    if not trained:
        raise PlotError(f"margin scan {path} does not begin with '# trained strobe S thr T'")
    strobe, thr, error = (integers(table, name, path) for name in MARGIN_SCAN_COLUMNS)
    columns, rows = MARGIN_SCAN_CELLS
    if strobe.size != columns * rows:
        raise PlotError(f"margin scan {path} holds {strobe.size} cells, not {columns * rows}")
    if np.any((error < 0) | (error > 3)):
        raise PlotError(f"margin scan {path} holds an error class outside 0 to 3")
    strobes, thrs = np.unique(strobe), np.unique(thr)
    if strobes.size != columns or thrs.size != rows or len(set(zip(strobe, thr))) != strobe.size:
        raise PlotError(f"margin scan {path} is not a grid of {columns} strobe by {rows} threshold codes")
    grid = np.empty((rows, columns), dtype=int)
    grid[np.searchsorted(thrs, thr), np.searchsorted(strobes, strobe)] = error
    return {"strobes": strobes, "thrs": thrs, "grid": grid, "trained": (int(trained.group(1)), int(trained.group(2))),
            "synthetic": any("synthetic" in line.lower() for line in comments)}


def read_training_trace(path):
    comments, table = read_columns(path, "training trace", TRACE_COLUMNS)
    try:
        time = np.array([float(cell) for cell in table["time_us"]])
    except ValueError:
        raise PlotError(f"{path} column time_us holds a value that is not a number") from None
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise PlotError(f"training trace {path} has a time_us column that is not finite and rising")
    trace = {"time_us": time, "step": table["step"],
             "synthetic": any("synthetic" in line.lower() for line in comments)}
    for name in TRACE_COLUMNS[2:]:
        trace[name] = integers(table, name, path)
    return trace


def plot_margin_scan(logic, path, command, run, commit):
    source = os.path.join(logic, "margin_scan.csv")
    scan = read_margin_scan(source)
    figure, axes = new_figure()
    colours = ListedColormap(["#2ca02c", "#bcd35f", "#ff9f40", "#d62728"])
    strobes, thrs = scan["strobes"], scan["thrs"]
    strobe_step = strobes[1] - strobes[0] if strobes.size > 1 else 1
    thr_step = thrs[1] - thrs[0] if thrs.size > 1 else 1
    extent = (strobes[0] - strobe_step / 2, strobes[-1] + strobe_step / 2, thrs[0] - thr_step / 2,
              thrs[-1] + thr_step / 2)
    image = axes.imshow(scan["grid"], origin="lower", aspect="auto", cmap=colours, vmin=-0.5, vmax=3.5,
                        extent=extent, interpolation="nearest")
    axes.plot(*scan["trained"], marker="x", color="k", markersize=9, markeredgewidth=2,
              label=f"trained point (strobe {scan['trained'][0]}, thr {scan['trained'][1]})")
    bar = figure.colorbar(image, ticks=[0, 1, 2, 3])
    bar.ax.set_yticklabels(["0: no error", "1: 1 to 3 errors", "2: 4 to 15 errors", "3: 16 or more, or no bits"],
                           fontsize=6)
    axes.set_xlabel("strobe code", fontsize=8)
    axes.set_ylabel("threshold code", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, loc="upper right")
    note = "SYNTHETIC test case, not a run. " if scan["synthetic"] else ""
    axes.set_title(f"{note}Margin scan of the lane logic (logic bench, RTL against the lane model's table, "
                   "model)", fontsize=7.5)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.93, bottom=0.18)
    finish(figure, path, command, run, commit, source)


def plot_training_trace(logic, path, command, run, commit):
    source = os.path.join(logic, "training_trace.csv")
    trace = read_training_trace(source)
    figure, (codes, trims) = new_figure(2, 1, sharex=True)
    time = trace["time_us"]

    # Shade each step
    starts = [0] + [index for index in range(1, time.size) if trace["step"][index] != trace["step"][index - 1]]
    for number, first in enumerate(starts):
        end = time[starts[number + 1]] if number + 1 < len(starts) else time[-1]
        for axes in (codes, trims):
            axes.axvspan(time[first], end, color="0.92" if number % 2 else "1.0", zorder=0)
        codes.text(time[first], 1.02, f"step {trace['step'][first]}", transform=codes.get_xaxis_transform(),
                   fontsize=5.5, rotation=30)

    # Codes as steps
    for name, colour in (("strobe", "tab:blue"), ("thr", "tab:red")):
        codes.step(time, trace[name], where="post", color=colour, linewidth=1.0, label=name)
    for index in range(4):
        code = trace[f"trim{index}"]
        signed = np.where(code >= 16, -(code % 16), code % 16)
        trims.step(time, signed, where="post", linewidth=1.0, label=f"trim{index}")
    codes.set_ylabel("code", fontsize=8)
    trims.set_ylabel("trim (signed steps)", fontsize=8)
    trims.set_xlabel("time (us)", fontsize=8)
    for axes in (codes, trims):
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    note = "SYNTHETIC test case, not a run. " if trace["synthetic"] else ""
    figure.suptitle(f"{note}Codes during bring-up (logic bench, RTL against the lane model's table, model)",
                    fontsize=7.5)
    figure.subplots_adjust(left=0.09, right=0.89, top=0.86, bottom=0.18, hspace=0.12)
    finish(figure, path, command, run, commit, source)


# Misalignment sweep

def plot_misalignment(run, path, command, commit):
    log("misalignment: sweeping the coil offset at every corner")
    try:
        result = sweep(run)
    except SweepError as error:
        raise PlotError(str(error)) from None
    for line in table_lines(result):
        print(line, flush=True)
    figure, axes = new_figure()
    for corner, entry in result.items():
        rows = entry["rows"]
        axes.plot([row["offset_um"] for row in rows], [row["window_ui"] for row in rows], marker="o",
                  color=COLOURS[corner], label=f"{corner} (width code {entry['width_code']})")
    rows = result[CORNERS[0]]["rows"]
    top = axes.secondary_xaxis("top")
    top.set_xticks([row["offset_um"] for row in rows])
    top.set_xticklabels([f"{row['k']:.3f}" for row in rows], fontsize=6)
    top.set_xlabel("coupling k (Neumann sum of the coil geometry)", fontsize=7)
    axes.set_xlabel("lateral offset of the coil pair (um)", fontsize=8)
    axes.set_ylabel("window at BER 1e-12 (UI)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title("Model: window against misalignment, threshold retrained at each offset", fontsize=8, pad=22)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.84, bottom=0.2)
    finish(figure, path, command, run, commit, "spec/model/CORNER/figures.json and command.log")


# Transistor bathtub

BATHTUB_KEYS = ("corner", "lane_run", "command", "threshold_mv", "bits", "points", "span", "model", "decks_commit")
BATHTUB_MODEL_KEYS = ("eye", "eye_ps", "window", "window_ps", "margin_offset_ps", "margin_mv", "sigma_mv",
                      "tau_j_ps")


def read_bathtub(folder):
    """A strobe sweep's bathtub.json, with every key the plot needs and at least one point."""
    path = os.path.join(folder, "bathtub.json")
    try:
        sweep = json.loads(read_text(path, "strobe sweep"))
    except json.JSONDecodeError as error:
        raise PlotError(f"strobe sweep {path} is not JSON: {error}") from None
    missing = [key for key in BATHTUB_KEYS if key not in sweep]
    missing += [f"model.{key}" for key in BATHTUB_MODEL_KEYS if key not in sweep.get("model", {})]
    if missing:
        raise PlotError(f"strobe sweep {path} has no {', '.join(missing)}")
    if not sweep["points"]:
        raise PlotError(f"strobe sweep {path} holds no point")
    for point in sweep["points"]:
        if not {"code", "position_ps", "errors", "bits"} <= set(point):
            raise PlotError(f"strobe sweep {path} holds a point without code, position_ps, errors or bits")
    return sweep


def plot_bathtub_transistor(folder, path, command):
    sweep = read_bathtub(folder)
    model = sweep["model"]
    points = sorted(sweep["points"], key=lambda point: point["code"])
    kind = netlist_kind(sweep["lane_run"])
    figure, (errors, margin) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (3, 2)})

    # Model eye and window behind both panels
    for axes in (errors, margin):
        axes.axvspan(*model["eye"], color="tab:blue", alpha=0.12, label=f"model noiseless eye {model['eye_ps']:.0f} ps")
        if model["window"] is not None:
            axes.axvspan(*model["window"], color="tab:blue", alpha=0.25,
                         label=f"model window at BER 1e-12, {model['window_ps']:.0f} ps")

    # Errors at each code
    run = [point for point in points if point["errors"] is not None]
    failed = [point for point in points if point["errors"] is None]
    clean = [point for point in run if point["errors"] == 0]
    wrong = [point for point in run if point["errors"] > 0]
    errors.plot([point["position_ps"] for point in run], [point["errors"] for point in run], color="0.5",
                linewidth=0.8)
    errors.plot([point["position_ps"] for point in clean], [0] * len(clean), "o", color="tab:green", markersize=4,
                label="no error")
    errors.plot([point["position_ps"] for point in wrong], [point["errors"] for point in wrong], "o", color="tab:red",
                markersize=4, label=f"errors in {sweep['bits']} PRBS7 bits")
    top = max([sweep["bits"]] + [point["errors"] for point in run])
    for point in failed:
        errors.plot(point["position_ps"], top, "x", color="k", markersize=6)
        errors.annotate("deck failed", (point["position_ps"], top), fontsize=5, rotation=90, va="top")
    for point in points:
        errors.annotate(str(point["code"]), (point["position_ps"], 0), xytext=(0, -9), textcoords="offset points",
                        fontsize=5, ha="center", color="0.3")
    span = sweep["span"]
    if span is not None:
        first = next(point for point in points if point["code"] == span["first_code"])
        last = next(point for point in points if point["code"] == span["last_code"])
        errors.hlines(-0.35, first["position_ps"], last["position_ps"], color="tab:green", linewidth=2.5,
                      label=f"error-free codes {span['first_code']} to {span['last_code']}: {span['span_ps']:.0f} ps"
                      + (", sweep ends error-free" if span.get("bound_ps") is None else ""))
    errors.set_yscale("symlog", linthresh=1)
    errors.set_ylim(-0.6, top * 30)
    errors.set_ylabel("errors", fontsize=8)
    errors.legend(fontsize=6, loc="upper center", ncol=2)

    # Model margin at the trained threshold
    margin.plot(model["margin_offset_ps"], model["margin_mv"], color="tab:blue", linewidth=1.0,
                label="model S - C, noiseless")
    margin.axhline(0, color="k", linewidth=0.6)
    margin.set_ylabel("margin (mV)", fontsize=8)
    margin.set_xlabel("strobe aperture from the model's eye centre (ps); strobe codes under the points", fontsize=8)
    margin.legend(fontsize=6, loc="lower center")
    positions = [point["position_ps"] for point in points]
    low, high = min(positions) - 20, max(positions) + 20
    margin.set_xlim(low, high)
    offsets, values = np.array(model["margin_offset_ps"]), np.array(model["margin_mv"])
    shown = values[(offsets >= low) & (offsets <= high)]
    if shown.size:
        reach = max(abs(shown.min()), abs(shown.max()), 1.0)
        margin.set_ylim(max(shown.min(), -2 * reach) - 0.1 * reach, shown.max() + 0.6 * reach)
    for axes in (errors, margin):
        axes.tick_params(labelsize=7)
    errors.set_title(f"{sweep['corner']}: errors from the transistor lane at each strobe code, at the trained "
                     f"threshold ({sweep['threshold_mv']:.1f} mV), trims and width\n(lane: {kind})\n"
                     f"Eye and window from the model on that run's block figures (N {model['sigma_mv']:.2f} mV, "
                     f"tau_j {model['tau_j_ps']:.2f} ps)", fontsize=7)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.87, bottom=0.22, hspace=0.08)
    finish(figure, path, command, folder, sweep["decks_commit"],
           f"bathtub.json of {sweep['command']}\nlane bench run (netlists, trained codes, model figures): "
           f"{sweep['lane_run']}, commit {sweep.get('lane_run_commit') or 'not recorded in its report'}")


def main():
    parser = argparse.ArgumentParser(description="echocoil plots from a sign-off run folder")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help="eye, bathtub, margin_scan, training_trace, misalignment or bathtub_transistor; "
                             "default: " + " ".join(PLOTS))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "echocoil"),
                        help="sign-off run folder")
    parser.add_argument("--logic", help="folder of margin_scan.csv and training_trace.csv (default: the run's "
                                        "spec/logic/typical)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    parser.add_argument("--bathtub", help="a strobe sweep's folder, for bathtub_transistor")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS + ("misalignment", "bathtub_transistor")]
    if unknown:
        parser.error("no plot named " + ", ".join(unknown))
    command = shlex.join(["benches/plots.py"] + sys.argv[1:])

    # Draw the transistor bathtub from its own sweep folder
    if "bathtub_transistor" in arguments.plots:
        if arguments.plots != ["bathtub_transistor"] or not arguments.bathtub:
            parser.error("bathtub_transistor is drawn alone, from --bathtub FOLDER")
        corner = read_bathtub(arguments.bathtub)["corner"]
        plot_bathtub_transistor(arguments.bathtub, os.path.join(arguments.out, f"bathtub_transistor_{corner}.png"),
                                command)
        return
    run = arguments.run
    if not os.path.isdir(os.path.join(run, "spec")):
        raise PlotError(f"{run} is not a finished sign-off run folder (no spec folder)")
    logic = arguments.logic or os.path.join(run, "spec", "logic", "typical")
    commit = run_commit(run)
    log(f"run folder {run}, commit {commit or 'not recorded'}")

    # Draw each plot
    for name in arguments.plots or PLOTS:
        path = os.path.join(arguments.out, f"{name}.png")
        if name in ("margin_scan", "training_trace"):
            globals()[f"plot_{name}"](logic, path, command, run, commit)
        else:
            globals()[f"plot_{name}"](run, path, command, commit)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, FigureError, ModelError, MeasurementError) as error:
        print(f"plots: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
