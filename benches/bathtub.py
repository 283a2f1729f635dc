#!/usr/bin/env python3
"""Transistor bathtub"""

import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.analysis import analyse  # noqa: E402
from model.drift import nearest_copy  # noqa: E402
from model.eye import ModelError, centre  # noqa: E402
from model.figures import FigureError, at_width, load_figures  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.spiceraw import read_raw  # noqa: E402

# Codes run on each side beyond the last code inside the model's noiseless eye
OUTSIDE_CODES = 3
PARALLEL = 2
DECK_LIMIT_S = 3600
LOGGED_CODES = ("strobe_code", "threshold_code", "width_code", "trim0_code", "trim1_code", "trim2_code",
                "trim3_code")
LOGGED_FIGURES = ("threshold_mv", "aggressor_ohms")
# The bridge resistance refitted here must give the lane bench's own figure back.
OHMS_TOLERANCE = 0.01
RESULT_NAME = "bathtub.json"


class BathtubError(RuntimeError):
    pass


def log(message):
    print(f"bathtub: {message}", flush=True)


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
        raise BathtubError(f"{what} {path} cannot be read: {error}") from None


def logged_values(text, keys, source):
    """The last bare `key = number` line of each key in a lane bench log."""
    values = {}
    for key in keys:
        found = re.findall(rf"^{key} = (-?[0-9]+(?:\.[0-9]+)?)\s*$", text, re.M)
        if not found:
            raise BathtubError(f"{source} holds no '{key} = number' line")
        values[key] = float(found[-1])
    return values


def supplies(header, source):
    found = {}
    for name in ("vdd", "vdd_rx"):
        match = re.search(rf"^\.param {name}=([0-9.]+)\s*$", header, re.M)
        if not match:
            raise BathtubError(f"corner header {source} sets no {name}")
        found[name] = float(match.group(1))
    return found


def strobe_positions(code0_ps, delay_ps, trained, eye_centre_ps, ui_ps):
    """Each strobe code's aperture centre against the model's eye centre, in ps.

    The trained code is placed on the copy of the eye nearest to it, and every other code follows it by its
    own delay, so the positions rise with the code across more than one UI.
    """
    delay = np.asarray(delay_ps, dtype=float)
    if delay.ndim != 1 or not 0 <= trained < delay.size:
        raise BathtubError(f"trained strobe code {trained} is outside the delay table of {delay.size} codes")
    if np.any(np.diff(delay) <= 0):
        raise BathtubError("the strobe delay table does not rise with the code")
    placed = nearest_copy(code0_ps + delay[trained] - eye_centre_ps, ui_ps)
    return placed + delay - delay[trained]


def sweep_codes(positions, half_eye_ps, trained, outside=OUTSIDE_CODES):
    """Codes from outside codes below the model's eye to outside codes above it."""
    inside = np.nonzero(np.abs(positions) <= half_eye_ps)[0]
    if inside.size == 0:
        raise BathtubError("no strobe code lies inside the model's noiseless eye")
    low = max(0, int(min(inside[0], trained)) - outside)
    high = min(positions.size - 1, int(max(inside[-1], trained)) + outside)
    return list(range(low, high + 1))


def error_free_span(points, trained):
    """The run of error-free codes around the trained code, or the widest such run when it has errors.

    Each point is a dict with code, position_ps and errors (None for a failed deck, which ends a run as an
    error would). Codes that were not run are skipped, so neighbours are taken in the order of the codes run.
    Returns None when no code is free of errors, else the first and last code, the span between their
    positions, and the widest the span can be: up to the neighbouring codes with errors, or None on a side
    where the sweep ended error-free.
    """
    ordered = sorted(points, key=lambda point: point["code"])
    runs, current = [], []
    for index, point in enumerate(ordered):
        if point["errors"] == 0:
            current.append(index)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    if not runs:
        return None
    holding = [run for run in runs if ordered[run[0]]["code"] <= trained <= ordered[run[-1]]["code"]]
    widest = max(runs, key=lambda run: ordered[run[-1]]["position_ps"] - ordered[run[0]]["position_ps"])
    best = holding[0] if holding else widest
    first, last = ordered[best[0]], ordered[best[-1]]
    below = ordered[best[0] - 1] if best[0] > 0 else None
    above = ordered[best[-1] + 1] if best[-1] + 1 < len(ordered) else None
    closed = below is not None and above is not None
    return {"first_code": first["code"], "last_code": last["code"],
            "span_ps": last["position_ps"] - first["position_ps"],
            "bound_ps": above["position_ps"] - below["position_ps"] if closed else None,
            "centre_ps": 0.5 * (first["position_ps"] + last["position_ps"]),
            "holds_trained": bool(holding)}


def code_list(text, codes):
    """Codes from a list such as 0-4,8,15-19, each within the strobe line's range."""
    chosen = set()
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise BathtubError(f"'{part}' in the code list is neither a code nor a range")
        low, high = int(match.group(1)), int(match.group(2) or match.group(1))
        if not 0 <= low <= high < codes:
            raise BathtubError(f"'{part}' in the code list is not a rising range within 0 to {codes - 1}")
        chosen.update(range(low, high + 1))
    return sorted(chosen)


def lane_run(folder):
    """Files, codes and model results of a finished lane bench run at one corner."""
    for name in ("header.spice", "lane_cells.spice", "command.log", os.path.join("model", "figures.json")):
        if not os.path.exists(os.path.join(folder, name)):
            raise BathtubError(f"{folder} is not a finished lane bench run: {name} is missing")
    text = read_text(os.path.join(folder, "command.log"), "lane bench log")
    codes = {key: int(value) for key, value in logged_values(text, LOGGED_CODES, "lane bench log").items()}
    logged = logged_values(text, LOGGED_FIGURES, "lane bench log")
    header = os.path.join(folder, "header.spice")
    figures = at_width(load_figures(os.path.join(folder, "model", "figures.json")), codes["width_code"])
    return {"folder": folder, "header": header, "netlist": os.path.join(folder, "lane_cells.spice"),
            "supplies": supplies(read_text(header, "corner header"), header), "codes": codes,
            "threshold_mv": logged["threshold_mv"], "aggressor_ohms": logged["aggressor_ohms"],
            "figures": figures}


def model_eye(figures, threshold_mv, trained):
    """The model's noiseless eye, window and margin at the trained threshold, on the strobe codes' axis."""
    result = analyse(figures, threshold_mv=threshold_mv)
    ui = float(figures["ui_ps"])
    eye = result["eye_span_ps"]
    if eye is None or result["eye_ps"] <= 0:
        raise BathtubError(f"the model finds no noiseless eye at {threshold_mv:.2f} mV")
    middle = centre(eye, ui)
    positions = strobe_positions(figures["strobe_code0_ps"][0], figures["strobe_delay_ps"], trained, middle, ui)
    window = result["window_span_ps"]
    if window is not None:
        start = nearest_copy(window[0] - middle, ui)
        window = [start, start + window[1] - window[0]]
    offsets = np.array([nearest_copy(value - middle, ui) for value in result["offset_ps"]])
    order = np.argsort(offsets)
    margin = result["signal_mv"] - result["crosstalk_mv"]
    return {"ui_ps": ui, "positions": positions, "eye_ps": float(result["eye_ps"]),
            "eye": [-result["eye_ps"] / 2, result["eye_ps"] / 2], "window": window,
            "window_ps": float(result["window_ps"]), "sigma_mv": float(result["sigma_mv"]),
            "tau_j_ps": float(result["tau_j_ps"]), "crosstalk_mv": float(result["crosstalk_mv"]),
            "margin_offset_ps": offsets[order].tolist(), "margin_mv": np.asarray(margin)[order].tolist()}


def commit_of(folder):
    try:
        found = subprocess.run(["git", "-C", folder, "rev-parse", "HEAD"], capture_output=True, text=True,
                               check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", folder, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return found + (" with uncommitted changes" if dirty else "")


def run_commit(lane_folder):
    """Commit of the sign-off run that holds a lane bench folder, when its report names one."""
    place = os.path.abspath(lane_folder)
    for _ in range(4):
        place = os.path.dirname(place)
        report = os.path.join(place, "report.json")
        if os.path.exists(report):
            try:
                with open(report) as handle:
                    return json.load(handle).get("commit")
            except (OSError, json.JSONDecodeError):
                return None
    return None


def main():
    parser = argparse.ArgumentParser(description="errors of the transistor lane at each strobe code")
    parser.add_argument("lane_run", help="a finished lane bench run at one corner (its spec/lane/CORNER folder)")
    parser.add_argument("--out", required=True, help="folder for the decks, logs and bathtub.json")
    parser.add_argument("--outside", type=int, default=OUTSIDE_CODES,
                        help="codes run beyond the model's eye on each side")
    parser.add_argument("--codes", help="run these codes in place of the sweep across the eye (as 0-4,8,15-19)")
    parser.add_argument("--channel", default=os.path.join(ROOT, "channel", "coupled_coils.sp"))
    arguments = parser.parse_args()
    lane = lane_bench()
    run = lane_run(arguments.lane_run)
    figures, codes = run["figures"], run["codes"]
    corner = figures["corner"]
    trained = codes["strobe_code"]
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)
    log(f"{corner} corner from the lane bench run {arguments.lane_run}: strobe {trained}, threshold "
        f"{codes['threshold_code']} ({run['threshold_mv']:.2f} mV), trims "
        f"{', '.join(str(codes[f'trim{index}_code']) for index in range(4))}, width {codes['width_code']}")

    # Refit the aggressors' drive from the lane bench's own pulse run
    pulse_run = os.path.join(arguments.lane_run, "model", "pulse", f"pulse{codes['width_code']}.raw")
    vdd, vdd_rx = run["supplies"]["vdd"], run["supplies"]["vdd_rx"]
    pulse_waves = read_raw(pulse_run)
    try:
        resistance = lane.bridge_output_resistance(pulse_waves, vdd)
        records = lane.terminal_records(pulse_waves, vdd, resistance)
    except lane.LaneError as error:
        raise BathtubError(f"aggressor records from {pulse_run}: {error}") from None
    if abs(resistance - run["aggressor_ohms"]) > OHMS_TOLERANCE:
        raise BathtubError(f"the bridge's output resistance refitted from {pulse_run} is {resistance:.3f} ohm, "
                           f"but {run['aggressor_ohms']:.3f} ohm in the lane bench log")

    # Place the codes against the model's eye
    model = model_eye(figures, run["threshold_mv"], trained)
    positions = model["positions"]
    sweep = sweep_codes(positions, model["eye_ps"] / 2, trained, arguments.outside)
    if arguments.codes:
        sweep = code_list(arguments.codes, positions.size)
    log(f"model at {run['threshold_mv']:.2f} mV: noiseless eye {model['eye_ps']:.1f} ps, window "
        f"{model['window_ps']:.1f} ps; codes {', '.join(str(code) for code in sweep)}, {PARALLEL} decks side by side")

    # Write one lane deck a code
    env = {"header": run["header"], "corner": corner, "vdd": vdd, "vdd_rx": vdd_rx}
    stop = lane.SETTLE + lane.BITS * lane.UI + lane.LATENCY_MARGIN
    count = int(np.ceil(stop / lane.UI)) + 16
    count -= count % 4
    sent = prbs7(count, lane.VICTIM_SEED)
    deck_codes = {"threshold": codes["threshold_code"], "trims": [codes[f"trim{index}_code"] for index in range(4)],
                  "width": codes["width_code"], "tx_delay": lane.AGGRESSOR_DELAY, "aggressor_records": records,
                  "aggressor_ohms": resistance, "sent": sent}
    paths = argparse.Namespace(channel=arguments.channel)

    # The lane bench's own run is the trained code's point, so it is counted again rather than rerun.
    reused = os.path.join(arguments.lane_run, "segment0")
    if not os.path.exists(os.path.join(reused, "lane.raw")):
        reused = None

    def measure(code):
        folder = reused if code == trained and reused else os.path.join(out, f"strobe{code:02d}")
        point = {"code": code, "delay_ps": float(figures["strobe_delay_ps"][code]),
                 "position_ps": float(positions[code]), "bits": lane.BITS, "errors": None, "reason": None,
                 "folder": folder}
        started = time.time()
        log(f"strobe code {code}: " + ("counting the lane bench's own run" if folder == reused else "deck started"))
        try:
            if folder != reused:
                text = lane.deck_text(env, run["netlist"], dict(deck_codes, strobe=code), stop, paths)
                lane.run_ngspice([(folder, "lane.sp", text)], DECK_LIMIT_S)
            waves = read_raw(os.path.join(folder, "lane.raw"))
            found, window, _ = lane.compared_bits(waves, sent, lane.BITS, vdd_rx, f"strobe code {code}")
            point["errors"] = int(found)
            if window is None:
                point["reason"] = "receive clock dead or short, every bit counted as an error"
            point["analysis_s"] = lane.solver_cost(os.path.join(folder, "lane.log"))["analysis_s"]
        except (lane.LaneError, MeasurementError, OSError) as error:
            point["reason"] = str(error)
            log(f"strobe code {code}: FAILED: {error}")
        point["wall_s"] = time.time() - started
        if point["errors"] is not None:
            log(f"strobe code {code}: {point['errors']} errors in {point['bits']} bits, {point['wall_s']:.0f} s")
        return point

    # Put the model on the transistor sweep's terms: the lane's own stimulus and the codes' grid
    inside = [code for code in range(positions.size) if abs(positions[code]) <= model["eye_ps"] / 2]
    stimulus_eye = None
    if reused:
        waves = read_raw(os.path.join(reused, "lane.raw"))
        offsets, margin = lane.model_folded_margin(waves, sent, figures, run["threshold_mv"] * 1e-3, vdd, stop)
        stimulus_eye = lane.eye_width(offsets, margin)[0] * 1e12

    # Run the decks, at most two side by side
    before, wall = os.times(), time.time()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        points = list(pool.map(measure, sweep))
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    wall = time.time() - wall

    # Report each code and the error-free span
    print("strobe_code  delay_ps  from_eye_centre_ps  errors  bits", flush=True)
    for point in points:
        errors = "FAILED" if point["errors"] is None else str(point["errors"])
        line = (f"{point['code']:11d}  {point['delay_ps']:8.1f}  {point['position_ps']:18.1f}  {errors:>6}  "
                f"{point['bits']:4d}")
        print(line + (f"  ({point['reason']})" if point["reason"] else ""), flush=True)
    span = error_free_span(points, trained)
    if span is None:
        print("error_free_span_ps = none: every code had errors or failed")
    else:
        bound = "open" if span["bound_ps"] is None else f"{span['bound_ps']:.1f}"
        print(f"error_free_codes = {span['first_code']} to {span['last_code']}")
        print(f"error_free_span_ps = {span['span_ps']:.1f}")
        print(f"error_free_bound_ps = {bound}")
        print(f"error_free_centre_ps = {span['centre_ps']:.1f}")
    print(f"model_eye_ps = {model['eye_ps']:.1f}")
    if inside:
        print(f"model_eye_codes = {inside[0]} to {inside[-1]}")
        print(f"model_eye_code_span_ps = {positions[inside[-1]] - positions[inside[0]]:.1f}")
    else:
        print("model_eye_codes = none: no code lies inside the model's noiseless eye")
    print("model_stimulus_eye_ps = " + ("none: the lane run keeps no segment0/lane.raw" if stimulus_eye is None
                                        else f"{stimulus_eye:.1f}"))
    window = model["window"]
    print(f"model_window_ps = {model['window_ps']:.1f}")
    print(f"model_window_from_eye_centre_ps = "
          + ("none" if window is None else f"{window[0]:.1f} to {window[1]:.1f}"))
    print(f"threshold_mv = {run['threshold_mv']:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")

    result = {"corner": corner, "lane_run": os.path.abspath(arguments.lane_run),
              "lane_run_commit": run_commit(arguments.lane_run), "decks_commit": commit_of(ROOT),
              "command": " ".join(["benches/bathtub.py"] + sys.argv[1:]), "trained": codes,
              "threshold_mv": run["threshold_mv"], "bits": lane.BITS, "points": points, "span": span,
              "model": {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                        for key, value in model.items()},
              "model_eye_codes": inside, "model_stimulus_eye_ps": stimulus_eye, "cpu_s": cpu, "wall_s": wall}
    with open(os.path.join(out, RESULT_NAME), "w") as handle:
        json.dump(result, handle, indent=1)
    log(f"wrote {os.path.join(out, RESULT_NAME)}")
    failed = [point["code"] for point in points if point["errors"] is None]
    if failed:
        raise BathtubError(f"the decks of strobe codes {', '.join(str(code) for code in failed)} failed")


if __name__ == "__main__":
    try:
        main()
    except (BathtubError, FigureError, ModelError, MeasurementError) as error:
        print(f"bathtub: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
