"""Window against lateral misalignment of the coil pair"""

import argparse
import os
import re
import sys

import numpy as np

from model.analysis import analyse
from model.eye import ModelError
from model.figures import COMPARATORS, FigureError, at_width, load_figures, with_trims

CORNERS = ("typical", "slow", "fast")
OFFSETS_UM = tuple(range(0, 61, 10))
# The sweep's aligned window must give the run's own window_ui back within this much.
WINDOW_TOLERANCE_UI = 5e-4
# The Neumann sum at zero offset must give the figures' own k back within this share.
COUPLING_TOLERANCE = 1e-4


class SweepError(RuntimeError):
    pass


def couplings(offsets_um):
    """Main coupling k at each lateral offset (um), from the channel's Neumann sum at the lane's coil height."""
    from channel import coils

    space = coils.solve_space()
    height = coils.coupling_height(space)
    return np.array([coils.neumann_coupling(space, dx=offset * 1e-6, dz=height) for offset in offsets_um])


def bench_log(folder):
    """Width code, trained trims, windows and the window's threshold of a model bench run, from its command.log.

    window_ui is judged at the threshold that the logic trained, and model_threshold_window_ui at the
    model's own choice of threshold, which a sweep that lets the threshold follow the coupling repeats.
    """
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SweepError(f"model bench log {path} cannot be read: {error}") from None
    values = {}
    patterns = (("width_code", r"^width_code = (\d+)$"), ("window_ui", r"^window_ui = ([0-9.]+)$"),
                ("model_threshold_window_ui", r"^model_threshold_window_ui = ([0-9.]+)$"),
                ("window_threshold_mv", r"^window_threshold_mv = ([-0-9.]+)$"))
    for key, pattern in patterns:
        found = re.findall(pattern, text, re.M)
        if not found:
            raise SweepError(f"model bench log {path} holds no {key} line")
        values[key] = float(found[-1])
    values["width_code"] = int(values["width_code"])
    trims = []
    for comparator in range(COMPARATORS):
        found = re.findall(rf"^trained_trim{comparator} = (-?\d+)$", text, re.M)
        if not found:
            raise SweepError(f"model bench log {path} holds no trained_trim{comparator} line")
        trims.append(int(found[-1]))
    values["trims"] = trims
    return values


def scaled(figures, k, k_aligned):
    """Figures with the victim transimpedances scaled by k / k_aligned."""
    result = dict(figures)
    result["victim_ohm"] = {terminal: z * k / k_aligned for terminal, z in figures["victim_ohm"].items()}
    return result


def corner_sweep(folder, offsets_um, ks):
    """Peak and window at each coupling for one corner's model bench run folder."""
    logged = bench_log(folder)
    path = os.path.join(folder, "figures.json")
    figures = load_figures(path)
    if figures["k"] is None:
        raise SweepError(f"{path} holds no coupling.k")
    if abs(ks[0] - figures["k"]) > COUPLING_TOLERANCE * figures["k"]:
        raise SweepError(f"the Neumann sum gives k {ks[0]:.5f} at zero offset, but {path} was made with k "
                         f"{figures['k']:.5f}")
    # The bench judges both windows with each comparator's trained trim in its offset
    figures = with_trims(at_width(figures, logged["width_code"]), logged["trims"])
    rows = []
    for offset, k in zip(offsets_um, ks):
        result = analyse(scaled(figures, k, figures["k"]))
        rows.append({"offset_um": float(offset), "k": float(k), "peak_mv": result["peak_mv"],
                     "window_ui": result["window_ui"], "threshold_mv": result["threshold_mv"],
                     "eye_ps": result["eye_ps"]})
    aligned = logged["model_threshold_window_ui"]
    if offsets_um[0] == 0 and abs(rows[0]["window_ui"] - aligned) > WINDOW_TOLERANCE_UI:
        raise SweepError(f"the aligned window is {rows[0]['window_ui']:.4f} UI here but {aligned:.4f} UI "
                         f"in the run's log at {folder}")
    return {"figures": path, "width_code": logged["width_code"], "rows": rows}


def sweep(run, corners=CORNERS, offsets_um=OFFSETS_UM):
    """Window at each offset and corner from the model bench's figures in a sign-off run folder."""
    if list(offsets_um) != sorted(offsets_um) or offsets_um[0] != 0:
        raise SweepError("offsets must rise from 0 um")
    ks = couplings(offsets_um)
    return {corner: corner_sweep(os.path.join(run, "spec", "model", corner), offsets_um, ks) for corner in corners}


def table_lines(result):
    corners = list(result)
    lines = ["offset_um  k       " + "  ".join(f"{corner + '_peak_mv':>15} {corner + '_window_ui':>17}"
                                               for corner in corners)]
    for index, row in enumerate(result[corners[0]]["rows"]):
        cells = []
        for corner in corners:
            entry = result[corner]["rows"][index]
            cells.append(f"{entry['peak_mv']:15.1f} {entry['window_ui']:17.4f}")
        lines.append(f"{row['offset_um']:9.0f}  {row['k']:.4f}  " + "  ".join(cells))
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.misalignment", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/echocoil", help="sign-off run folder")
    arguments = parser.parse_args()
    try:
        print(f"misalignment: model figures from {arguments.run}", flush=True)
        for line in table_lines(sweep(arguments.run)):
            print(line)
    except (SweepError, FigureError, ModelError) as error:
        print(f"misalignment: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
