#!/usr/bin/env python3
"""Coupled-coil channel values"""

import argparse
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

MU0 = 4e-7 * np.pi
EPS0 = 8.854e-12

# Coil geometry
OUTER = 300e-6
TURNS = 5
WIDTH = 5e-6
TARGET_L = 11.5e-9

# TopMetal2 and the TopMetal1 underpass, from the kit's typical ITF stack
TM2_THICKNESS = 3.0e-6
TM2_SHEET = 0.011
TM2_MIN_SPACE = 2.0e-6
TM2_ABOVE_SUBSTRATE = 11.23e-6
TM1_THICKNESS = 2.0e-6
TM1_SHEET = 0.018
UNDERPASS_DROP = 5.3e-6
TOPVIA2_RESISTANCE = 1.1
TOPVIA2_PER_END = 16
OXIDE_ER = 4.1

# Placement
STACK_HEIGHT = 80e-6
STACK_ER = 3.9
# The data lanes sit 590 um apart, so that both aggressors' crosstalk stays near 5% of the signal at every
# corner (1.9% of the main coupling each); beyond 600 um the window gains little while a lane's area grows
# as the pitch squared.
LANE_PITCH = 590e-6
CLOCK_OFFSET = 600e-6
TARGET_K = 0.22

# Loss and resonance targets
Q_FREQUENCY = 1e9
TARGET_Q = 4.0
TARGET_SRF = 3e9

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "coupled_coils.sp"


def spiral(space, origin=(0.0, 0.0, 0.0)):
    """Segments of one coil as (start, end, gmd), from the outer terminal to the feed."""
    if int(round(4 * TURNS)) % 4:
        raise ValueError("whole turns only, so that both terminals sit on the left side")
    pitch = WIDTH + space
    half = (OUTER - WIDTH) / 2
    points = [(-half, half)]
    for side in range(int(round(4 * TURNS))):
        x, y = points[-1]
        corner = side % 4
        if corner == 0:
            points.append((half, y))
        elif corner == 1:
            points.append((x, -half))
        elif corner == 2:
            points.append((-half, y))
        else:
            half -= pitch
            points.append((x, half))

    tm2_gmd = 0.2235 * (WIDTH + TM2_THICKNESS)
    tm1_gmd = 0.2235 * (WIDTH + TM1_THICKNESS)
    origin = np.asarray(origin, dtype=float)
    segments = []
    for start, end in zip(points[:-1], points[1:]):
        segments.append((origin + [*start, 0.0], origin + [*end, 0.0], tm2_gmd))

    # Run the underpass from the inner end out past the outer turn
    inner_end = points[-1]
    outer = (OUTER - WIDTH) / 2
    exit_x = -outer - pitch
    segments.append((origin + [inner_end[0], inner_end[1], -UNDERPASS_DROP],
                     origin + [exit_x, inner_end[1], -UNDERPASS_DROP], tm1_gmd))

    # Bring the inner terminal up beside the outer one. The feed pair closes the
    # loop here, which keeps the far-field coupling of an open path out of the sum.
    segments.append((origin + [exit_x, inner_end[1], 0.0],
                     origin + [exit_x, outer, 0.0], tm2_gmd))
    segments.append((origin + [exit_x, outer, 0.0], origin + [-outer, outer, 0.0], tm2_gmd))
    return segments


def _parallel(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def segment_mutual(first, second, self_term=False):
    """Neumann mutual inductance of two axis-aligned straight filaments."""
    a_start, a_end, a_gmd = first
    b_start, b_end, _ = second
    a_dir = a_end - a_start
    b_dir = b_end - b_start
    axis = int(np.argmax(np.abs(a_dir)))
    if abs(b_dir[axis]) < 1e-15:
        return 0.0
    sign = np.sign(a_dir[axis]) * np.sign(b_dir[axis])
    a1, b1 = sorted((a_start[axis], a_end[axis]))
    a2, b2 = sorted((b_start[axis], b_end[axis]))
    offset = np.delete(b_start - a_start, axis)
    distance = np.hypot(*offset)
    if self_term:
        distance = a_gmd

    # Collinear segments of different coils never overlap, so a tiny floor keeps the sum finite.
    distance = max(distance, 1e-12)
    total = (_parallel(b2 - a1, distance) - _parallel(b2 - b1, distance)
             - _parallel(a2 - a1, distance) + _parallel(a2 - b1, distance))
    return MU0 / (4 * np.pi) * sign * total


def mutual(first, second):
    return sum(segment_mutual(a, b) for a in first for b in second)


def self_inductance(segments):
    total = 0.0
    for i, a in enumerate(segments):
        for j, b in enumerate(segments):
            total += segment_mutual(a, b, self_term=(i == j))
    return total


def coil_length(space):
    """TopMetal2 and TopMetal1 lengths of one coil."""
    lengths = [np.linalg.norm(end - start) for start, end, _ in spiral(space)]
    underpass = lengths[-3]
    return sum(lengths) - underpass, underpass


def solve_space():
    """Trace space that gives the target self-inductance."""
    def error(space):
        return self_inductance(spiral(space)) - TARGET_L
    low, high = 0.2e-6, 20e-6
    if error(low) < 0:
        raise ValueError("the target inductance needs a space under 0.2 um")
    return brentq(error, low, high, xtol=1e-10)


def neumann_coupling(space, dx=0.0, dy=0.0, dz=STACK_HEIGHT):
    """Coupling factor between a coil and a copy moved by (dx, dy, dz)."""
    base = spiral(space)
    moved = spiral(space, (dx, dy, dz))
    return mutual(base, moved) / self_inductance(base)


def coupling_height(space):
    """Vertical spacing at which the Neumann sum gives the lane's k."""
    def error(height_um):
        return neumann_coupling(space, dz=height_um * 1e-6) - TARGET_K
    return brentq(error, 20.0, 400.0, xtol=1e-4) * 1e-6


def misaligned_coupling(offset, space=None, height=None):
    """Main coupling with the receive coil moved sideways by offset (m)."""
    if space is None:
        space = solve_space()
    if height is None:
        height = coupling_height(space)
    return neumann_coupling(space, dx=offset, dz=height)


def dc_resistance(space):
    spiral_length, underpass_length = coil_length(space)
    spiral_r = TM2_SHEET * spiral_length / WIDTH
    underpass_r = TM1_SHEET * underpass_length / WIDTH
    via_r = 2 * TOPVIA2_RESISTANCE / TOPVIA2_PER_END
    return spiral_r + underpass_r + via_r


def winding_impedance(frequency, series, shunt, inductance):
    omega = 2j * np.pi * frequency
    return series + omega * inductance * shunt / (shunt + omega * inductance)


def fit_shunt(series, inductance):
    """Shunt resistance across the inductance that sets Q at the target frequency.

    The loss above DC sits across the coupled inductance rather than in a series R-L
    section, because one series section that doubles R by 1 GHz adds about 3 nH of
    uncoupled inductance and so lowers the effective k.
    """
    def error(shunt):
        z = winding_impedance(Q_FREQUENCY, series, shunt, inductance)
        return z.imag / z.real - TARGET_Q
    return brentq(error, 20.0, 1e6)


def ground_capacitance(space):
    """Capacitance of one coil to its own substrate (Sakurai-Tamaru over the turn band)."""
    band = TURNS * WIDTH + (TURNS - 1) * space
    perimeter = 4 * (OUTER - band)
    ratio = band / TM2_ABOVE_SUBSTRATE
    per_length = OXIDE_ER * EPS0 * (ratio + 0.77 + 1.06 * ratio ** 0.25
                                    + 1.06 * (TM2_THICKNESS / TM2_ABOVE_SUBSTRATE) ** 0.5)
    return per_length * perimeter


def winding_capacitance_estimate(space):
    """Turn-to-turn sidewall capacitance seen across the ends, for comparison only."""
    segments = spiral(space)
    spiral_length = sum(np.linalg.norm(e - s) for s, e, _ in segments[:-3])
    facing = spiral_length * (TURNS - 1) / TURNS
    sidewall = OXIDE_ER * EPS0 * TM2_THICKNESS / space * facing
    return sidewall * (TURNS - 1) / TURNS ** 2


def interdie_capacitance(space):
    """Trace-over-trace capacitance across the stack, as a uniform dielectric."""
    spiral_length, _ = coil_length(space)
    return STACK_ER * EPS0 * spiral_length * WIDTH / STACK_HEIGHT


def differential_impedance(frequency, values):
    """Impedance across a coil with both ends floating over its own ground."""
    z_winding = winding_impedance(frequency, values["series_r"], values["shunt_r"],
                                  values["inductance"])
    omega = 2j * np.pi * frequency
    y = 1 / z_winding + omega * (values["end_c"] / 2 + values["across_c"])
    return 1 / y


def grounded_impedance(frequency, values):
    """Impedance at one end with the other end on ground."""
    z_winding = winding_impedance(frequency, values["series_r"], values["shunt_r"],
                                  values["inductance"])
    omega = 2j * np.pi * frequency
    y = 1 / z_winding + omega * (values["end_c"] + values["across_c"])
    return 1 / y


def resonance(impedance, values):
    return brentq(lambda f: impedance(f, values).imag, 0.5e9, 20e9, xtol=1e3)


def fit_across(values):
    """Capacitance across the winding that puts the floating resonance on target."""
    def error(across_ff):
        trial = dict(values, across_c=across_ff * 1e-15)
        return resonance(differential_impedance, trial) / TARGET_SRF - 1
    return brentq(error, 0.0, 2000.0, xtol=1e-4) * 1e-15


def compute():
    space = solve_space()
    inductance = self_inductance(spiral(space))
    geometric_main = neumann_coupling(space)
    height = coupling_height(space)

    # Couple every pair at the magnetic spacing
    positions = {
        "tx": (0.0, 0.0, 0.0),
        "rx": (0.0, 0.0, height),
        "ag1": (-LANE_PITCH, 0.0, 0.0),
        "ag2": (LANE_PITCH, 0.0, 0.0),
        "ckt": (0.0, CLOCK_OFFSET, 0.0),
        "ckr": (0.0, CLOCK_OFFSET, height),
    }
    coils = {name: spiral(space, where) for name, where in positions.items()}
    names = list(coils)
    coupling = {}
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            coupling[(first, second)] = mutual(coils[first], coils[second]) / inductance
    matrix = np.eye(len(names))
    for (first, second), k in coupling.items():
        i, j = names.index(first), names.index(second)
        matrix[i, j] = matrix[j, i] = k
    if np.linalg.eigvalsh(matrix).min() <= 0:
        raise ValueError("coupling matrix is not positive definite")

    # Fit the loss
    series_r = dc_resistance(space)
    shunt_r = fit_shunt(series_r, inductance)

    # Place the capacitance
    end_c = ground_capacitance(space) / 2
    values = dict(inductance=inductance, series_r=series_r, shunt_r=shunt_r,
                  end_c=end_c, across_c=0.0)
    values["across_c"] = fit_across(values)
    values["winding_c_estimate"] = winding_capacitance_estimate(space)
    values["interdie_c"] = interdie_capacitance(space)
    values["space"] = space
    values["length"] = sum(coil_length(space))
    values["geometric_main_k"] = geometric_main
    values["height"] = height
    values["coupling"] = coupling
    values["names"] = names
    values["misaligned_30um_k"] = misaligned_coupling(30e-6, space, height)

    # Check Q and the resonances
    z_winding = winding_impedance(Q_FREQUENCY, series_r, shunt_r, inductance)
    values["r_1ghz"] = z_winding.real
    values["l_1ghz"] = z_winding.imag / (2 * np.pi * Q_FREQUENCY)
    values["q_winding"] = z_winding.imag / z_winding.real
    z_terminal = differential_impedance(Q_FREQUENCY, values)
    values["q_terminal"] = z_terminal.imag / z_terminal.real
    values["srf_floating"] = resonance(differential_impedance, values)
    values["srf_grounded"] = resonance(grounded_impedance, values)
    return values


def coil_lines(name, ground, values):
    p, n, mid = f"{name}_p", f"{name}_n", f"{name}_m"
    return [
        f"* {name} coil",
        f"XR{name} {p} {mid} Rparasitic r={values['series_r']:.4g}",
        f"L{name} {mid} {n} {values['inductance'] * 1e9:.5g}n",
        f"XR{name}_eddy {mid} {n} Rparasitic r={values['shunt_r']:.5g}",
        f"XC{name}_p {p} {ground} cparasitic c={values['end_c'] * 1e15:.4g}f",
        f"XC{name}_n {n} {ground} cparasitic c={values['end_c'] * 1e15:.4g}f",
        f"XC{name} {p} {n} cparasitic c={values['across_c'] * 1e15:.4g}f",
        "",
    ]


def netlist(values):
    ground = {"tx": "vss", "ag1": "vss", "ag2": "vss", "ckt": "vss",
              "rx": "vss_rx", "ckr": "vss_rx"}
    lines = [
        "* coupled coils",
        "* Generated by python3 channel/coils.py. Edit the script and rerun it rather than this file.",
        f"* L {values['inductance'] * 1e9:.3f} nH, trace space {values['space'] * 1e6:.2f} um, "
        f"k {TARGET_K} at a magnetic spacing of {values['height'] * 1e6:.1f} um",
        ".subckt coupled_coils tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n "
        "ckt_p ckt_n ckr_p ckr_n vss vss_rx",
        "",
        "* Each coil has the same elements. XR is the trace at DC and XR_eddy sets Q at 1 GHz.",
        "* XC_p and XC_n go to the own die's substrate, and XC sets the 3 GHz resonance.",
        "",
    ]
    for name in values["names"]:
        lines += coil_lines(name, ground[name], values)

    # Split the inter-die capacitance between the two end pairs
    half = values["interdie_c"] / 2 * 1e15
    lines += ["* inter-die capacitance"]
    for tx, rx in (("tx", "rx"), ("ckt", "ckr")):
        lines.append(f"XC{tx}_{rx}_p {tx}_p {rx}_p cparasitic c={half:.3g}f")
        lines.append(f"XC{tx}_{rx}_n {tx}_n {rx}_n cparasitic c={half:.3g}f")
    lines.append("")

    lines.append("* magnetic coupling")
    for (first, second), k in values["coupling"].items():
        lines.append(f"K{first}_{second} L{first} L{second} {k:.6f}")
    lines += ["", ".ends coupled_coils", ""]
    return "\n".join(lines)


def report(values):
    rows = [
        ("turns", TURNS),
        ("trace space (um)", values["space"] * 1e6),
        ("trace length (um)", values["length"] * 1e6),
        ("inductance (nH)", values["inductance"] * 1e9),
        ("Neumann k at 80 um", values["geometric_main_k"]),
        ("magnetic spacing for k 0.22 (um)", values["height"] * 1e6),
        ("k at 30 um misalignment", values["misaligned_30um_k"]),
        ("DC resistance (ohm)", values["series_r"]),
        ("eddy shunt (ohm)", values["shunt_r"]),
        ("R at 1 GHz (ohm)", values["r_1ghz"]),
        ("L at 1 GHz (nH)", values["l_1ghz"] * 1e9),
        ("Q at 1 GHz, winding", values["q_winding"]),
        ("Q at 1 GHz, floating terminals", values["q_terminal"]),
        ("end capacitance (fF)", values["end_c"] * 1e15),
        ("across capacitance (fF)", values["across_c"] * 1e15),
        ("turn-to-turn estimate (fF)", values["winding_c_estimate"] * 1e15),
        ("inter-die capacitance (fF)", values["interdie_c"] * 1e15),
        ("resonance, floating (GHz)", values["srf_floating"] / 1e9),
        ("resonance, one end grounded (GHz)", values["srf_grounded"] / 1e9),
    ]
    for label, number in rows:
        print(f"{label:36s} {number:10.4f}")
    print("couplings:")
    main_k = values["coupling"][("tx", "rx")]
    for (first, second), k in values["coupling"].items():
        print(f"  {first:>4s}-{second:<4s} {k:+.6f}  {100 * abs(k) / main_k:6.2f}% of main")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args()

    print("solving the trace space for the target inductance", flush=True)
    values = compute()
    if values["space"] < TM2_MIN_SPACE:
        print(f"warning: trace space {values['space'] * 1e6:.2f} um is under the "
              f"TopMetal2 minimum of {TM2_MIN_SPACE * 1e6:.1f} um", file=sys.stderr)
    report(values)
    args.output.write_text(netlist(values))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
