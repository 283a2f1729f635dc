#!/usr/bin/env python3
"""Synthetic strobe tables for the logic testbench"""

import argparse
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
UI_PS = 800.0
CODES = 64
CURSORS = 6
SYNTHETIC_CORNER = 9

# Doublet of one rising transition at strength code 7, shaped after the first transistor lane
TABLES = {
    "typical": {
        "lobe_uv": 90000.0, "lobe_start_ps": 250.0, "lobe_width_ps": 300.0, "return_uv": 90000.0,
        "return_width_ps": 400.0, "tail_uv": 4000.0, "step_ps": 20.0, "reference_ps": -800.0,
        "offsets_uv": (3000, -2500, 1200, -4000),
    },
    "slow": {
        "lobe_uv": 61000.0, "lobe_start_ps": 300.0, "lobe_width_ps": 330.0, "return_uv": 61000.0,
        "return_width_ps": 420.0, "tail_uv": 3000.0, "step_ps": 37.0, "reference_ps": -1579.0,
        "offsets_uv": (-3500, 2200, 4100, -1600),
    },
}
# The same slow lane with its receive clock path 550 ps later, so the first copy of the eye is cut
# at code 0 and training must use a later one
TABLES["slow_late"] = dict(TABLES["slow"], reference_ps=TABLES["slow"]["reference_ps"] + 550.0)

# The slow lane with a strobe line whose steps fall from 1.3 to 0.7 of their mean across the range. The
# last copy of the eye spans the most codes, so the coarse sweep picks it, and two whole copies lie below.
TABLES["slow_uneven"] = dict(TABLES["slow"], reference_ps=TABLES["slow"]["reference_ps"] - 100.0, bow=0.3)

# A fast lane whose strobe range holds about 1.3 copies of the eye, the first at code 10
TABLES["fast"] = {
    "lobe_uv": 110000.0, "lobe_start_ps": 220.0, "lobe_width_ps": 280.0, "return_uv": 110000.0,
    "return_width_ps": 380.0, "tail_uv": 5000.0, "step_ps": 16.5, "reference_ps": -605.0,
    "offsets_uv": (2500, -3000, 1500, -2000),
}

# Receive clock path up to the strobe line, per lane
PATH_PS = {"typical": 1000.0, "slow": 2000.0, "fast": 1200.0}

# Drifted copies of a lane. Every stage of the receive clock path, the strobe line and the ring slows
# by the same factor, so the strobe at code c moves by (factor - 1) x (path + delay of c).
DRIFTS = {
    "typical_slower": ("typical", 1.10),
    "slow_slower": ("slow", 1.25),
    "slow_faster": ("slow", 0.82),
    "fast_slower": ("fast", 1.11),
}

# Ring period at the basis step; the ring is made of strobe line stages, so it scales with the step
RING_BASIS_PS = 3000.0
RING_BASIS_STEP_PS = 26.0
THRESHOLD_STEP_UV = 4400
# Comparator threshold at code 0, near the model bench's ramp figures of 4.9 to 6.3 mV
THRESHOLD_ZERO_UV = 5000
TRIM_STEP_UV = 2000
SIGMA_UV = 1500
CROSSTALK_UV = 3000
EDGE_PS = 50.0
# Share by which the first strobe step exceeds the mean and the last falls short of it
BOW = 0.04


def smooth_step(x):
    return 0.5 - 0.5 * np.cos(np.pi * np.clip(x, 0.0, 1.0))


def doublet(elapsed_ps, shape):
    """Differential comparator input (uV) a given time after one rising transition."""
    t = np.asarray(elapsed_ps, dtype=float)
    start = shape["lobe_start_ps"]
    end = start + shape["lobe_width_ps"]
    main = shape["lobe_uv"] * smooth_step((t - start) / EDGE_PS) * smooth_step((end - t) / EDGE_PS)
    after = t - end
    inside = (after > 0) & (after < shape["return_width_ps"])
    back = np.where(inside, -shape["return_uv"] * np.sin(np.pi * after / shape["return_width_ps"]), 0.0)
    late = after - shape["return_width_ps"]
    tail = np.where(late > 0, shape["tail_uv"] * np.exp(-late / 400.0) * np.sin(2 * np.pi * late / 900.0), 0.0)
    return main + back + tail


def strobe_delays(shape):
    """Delay of each code after code 0, with a bow so that the steps are unequal."""
    codes = np.arange(CODES)
    bow = shape.get("bow", BOW) * shape["step_ps"] * codes * (CODES - 1 - codes) / (CODES - 1)
    return np.round(shape["step_ps"] * codes + bow).astype(int)


def cursors(shape, delays):
    """Cursor k at code c is the doublet sampled reference + delay + k UI after its transition.

    The reference is negative, so the latest codes sample UI m's own transition (cursor 0) and the
    earliest sample one or two UIs after it.
    """
    elapsed = shape["reference_ps"] + delays[None, :] + UI_PS * np.arange(CURSORS)[:, None]
    return np.round(doublet(elapsed, shape)).astype(int)


def drifted(base, factor):
    """A lane whose receive clock path, strobe line and ring all run slower by a factor."""
    shape = TABLES[base]
    return dict(shape, step_ps=shape["step_ps"] * factor,
                reference_ps=shape["reference_ps"] + (factor - 1.0) * PATH_PS[base], drift=(base, factor))


def ring_period(shape):
    return int(round(RING_BASIS_PS * shape["step_ps"] / RING_BASIS_STEP_PS))


def table_text(name, shape):
    delays = strobe_delays(shape)
    values = cursors(shape, delays)
    lines = [
        f"# Synthetic {name.replace('_', ' ')} table written by benches/logic/make_tables.py, not by the model.",
        f"# Doublet of {shape['lobe_uv'] / 1000:.0f} mV for {shape['lobe_width_ps']:.0f} ps with a return lobe of the",
        f"# other sign, and a strobe line of about {shape['step_ps']:.1f} ps a code. The ring period is",
        f"# {RING_BASIS_PS:.0f} ps at a {RING_BASIS_STEP_PS:.0f} ps step, scaled with the step.",
    ]
    if "drift" in shape:
        base, factor = shape["drift"]
        lines.append(f"# The {base} lane with the delays of its receive clock path, strobe line and ring scaled by {factor:g}.")
    lines += [
        "echocoil_table 2",
        f"corner {SYNTHETIC_CORNER}",
        f"codes {CODES}",
        f"cursors {CURSORS}",
        f"threshold_step_uv {THRESHOLD_STEP_UV}",
        f"threshold_zero_uv {THRESHOLD_ZERO_UV}",
        f"trim_step_uv {TRIM_STEP_UV}",
        f"sigma_uv {SIGMA_UV}",
        f"crosstalk_uv {CROSSTALK_UV}",
        "offset_uv " + " ".join(str(value) for value in shape["offsets_uv"]),
        "delay_ps " + " ".join(str(value) for value in delays),
        f"ring_period_ps {ring_period(shape)}",
    ]
    for index, row in enumerate(values):
        lines.append(f"cursor {index} " + " ".join(str(value) for value in row))
    lines.append("end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "tests", "cases"))
    arguments = parser.parse_args()
    shapes = dict(TABLES)
    shapes.update({name: drifted(base, factor) for name, (base, factor) in DRIFTS.items()})
    for name, shape in shapes.items():
        path = os.path.join(arguments.out, f"table_{name}.txt")
        with open(path, "w") as handle:
            handle.write(table_text(name, shape))
        print(f"make_tables: wrote {path}")


if __name__ == "__main__":
    main()
