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
THRESHOLD_STEP_UV = 4400
TRIM_STEP_UV = 2000
SIGMA_UV = 1500
CROSSTALK_UV = 3000
EDGE_PS = 50.0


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
    """Delay of each code after code 0, with a small bow so that the steps are unequal."""
    codes = np.arange(CODES)
    bow = 0.04 * shape["step_ps"] * codes * (CODES - 1 - codes) / (CODES - 1)
    return np.round(shape["step_ps"] * codes + bow).astype(int)


def cursors(shape, delays):
    """Cursor k at code c is the doublet sampled reference + delay + k UI after its transition.

    The reference is negative, so the latest codes sample UI m's own transition (cursor 0) and the
    earliest sample one or two UIs after it.
    """
    elapsed = shape["reference_ps"] + delays[None, :] + UI_PS * np.arange(CURSORS)[:, None]
    return np.round(doublet(elapsed, shape)).astype(int)


def table_text(name, shape):
    delays = strobe_delays(shape)
    values = cursors(shape, delays)
    lines = [
        f"# Synthetic {name.replace('_', ' ')} table written by benches/logic/make_tables.py, not by the model.",
        f"# Doublet of {shape['lobe_uv'] / 1000:.0f} mV for {shape['lobe_width_ps']:.0f} ps with a return lobe of the",
        f"# other sign, and a strobe line of about {shape['step_ps']:.0f} ps a code.",
        "echocoil_table 1",
        f"corner {SYNTHETIC_CORNER}",
        f"codes {CODES}",
        f"cursors {CURSORS}",
        f"threshold_step_uv {THRESHOLD_STEP_UV}",
        f"trim_step_uv {TRIM_STEP_UV}",
        f"sigma_uv {SIGMA_UV}",
        f"crosstalk_uv {CROSSTALK_UV}",
        "offset_uv " + " ".join(str(value) for value in shape["offsets_uv"]),
        "delay_ps " + " ".join(str(value) for value in delays),
    ]
    for index, row in enumerate(values):
        lines.append(f"cursor {index} " + " ".join(str(value) for value in row))
    lines.append("end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "tests", "cases"))
    arguments = parser.parse_args()
    for name, shape in TABLES.items():
        path = os.path.join(arguments.out, f"table_{name}.txt")
        with open(path, "w") as handle:
            handle.write(table_text(name, shape))
        print(f"make_tables: wrote {path}")


if __name__ == "__main__":
    main()
