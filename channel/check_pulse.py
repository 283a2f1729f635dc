#!/usr/bin/env python3
"""Channel pulse check"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from waveform import WaveformError, read_wrdata  # noqa: E402

CHANNEL = ROOT / "channel" / "coupled_coils.sp"
PLOT = ROOT / "doc" / "channel_loss.png"
COMMAND = "python3 channel/check_pulse.py"

# Trapezoid of the check
AMPLITUDE = 1e-3
START = 1e-9
EDGE = 50e-12
ON_TIME = 375e-12

# Frequency grid for the inverse FFT
STEP = 25e6
POINTS = 4000
STOP = 12e-9

ERROR_BOUND_PCT = 2.0

COILS = ("tx", "ag1", "ag2", "ckt")

CORNERS = {
    "typical": ("res_typ", "cap_typ", 25),
    "slow": ("res_wcs", "cap_wcs", 125),
    "fast": ("res_bcs", "cap_bcs", -40),
}


def header(pdk_root, corner):
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerRES.lib", "cornerCAP.lib"):
        if not (models / name).is_file():
            sys.exit(f"error: {models / name} not found, check PDK_ROOT")
    resistors, capacitors, temperature = CORNERS[corner]
    return "\n".join([
        f"* {corner} corner, resistors and capacitors",
        f".lib {models / 'cornerRES.lib'} {resistors}",
        f".lib {models / 'cornerCAP.lib'} {capacitors}",
        f".temp {temperature}",
        "",
    ])


def pulse_pwl():
    corners = [0.0, START, START + EDGE, START + ON_TIME, START + ON_TIME + EDGE]
    levels = [0.0, 0.0, AMPLITUDE, AMPLITUDE, 0.0]
    return " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in zip(corners, levels))


def deck(driven):
    """Deck that drives the named coils with the same balanced current."""
    lines = [
        "* channel pulse check",
        ".include header.spice",
        f".include {CHANNEL}",
        "",
        "Xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n "
        "0 0 coupled_coils",
        "",
    ]

    # Drive or idle each transmit coil
    for coil in COILS:
        if coil in driven:
            lines += [
                f"I{coil}_p 0 {coil}_p dc 0 ac 1 pwl({pulse_pwl()})",
                f"I{coil}_n {coil}_n 0 dc 0 ac 1 pwl({pulse_pwl()})",
                f"R{coil}_p {coil}_p 0 10k",
                f"R{coil}_n {coil}_n 0 10k",
            ]
        else:
            lines += [f"R{coil}_p {coil}_p 0 20", f"R{coil}_n {coil}_n 0 20"]

    # Load both receive coils
    for coil in ("rx", "ckr"):
        lines += [
            f"R{coil}_p {coil}_p 0 200",
            f"R{coil}_n {coil}_n 0 200",
            f"C{coil}_p {coil}_p 0 100f",
            f"C{coil}_n {coil}_n 0 100f",
        ]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {POINTS} {STEP:g} {STEP * POINTS:g}",
        "let vr = real(v(rx_p) - v(rx_n))",
        "let vi = imag(v(rx_p) - v(rx_n))",
        "wrdata ac_lin.txt vr vi",
        "ac dec 100 10meg 10g",
        "let vr = real(v(rx_p) - v(rx_n))",
        "let vi = imag(v(rx_p) - v(rx_n))",
        "wrdata ac_log.txt vr vi",
        f"tran 1p {STOP * 1e9:g}n 0 1p",
        "let vrx = v(rx_p) - v(rx_n)",
        "wrdata tran.txt vrx",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(folder, name, driven, header_text):
    work = folder / name
    work.mkdir()
    (work / "header.spice").write_text(header_text)
    (work / "deck.sp").write_text(deck(driven))
    print(f"running ngspice: {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work,
                            capture_output=True, text=True, timeout=600)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"error: ngspice failed on {name}, see {work / 'ngspice.log'}")
    try:
        lin = read_wrdata(work / "ac_lin.txt")
        log = read_wrdata(work / "ac_log.txt")
        tran = read_wrdata(work / "tran.txt")
    except WaveformError as error:
        sys.exit(f"error: {error}")
    return {
        "frequency": lin["frequency"],
        "transfer": lin["vr"] + 1j * lin["vi"],
        "log_frequency": log["frequency"],
        "log_transfer": log["vr"] + 1j * log["vi"],
        "time": tran["time"],
        "voltage": tran["vrx"],
    }


def trapezoid_spectrum(frequency):
    """Fourier transform of the check pulse (a rectangle convolved with the edge)."""
    centre = START + (ON_TIME + EDGE) / 2
    return (AMPLITUDE * ON_TIME * np.sinc(frequency * ON_TIME) * np.sinc(frequency * EDGE)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_from_ac(frequency, transfer):
    """Pulse response by an inverse real FFT of the transfer times the pulse spectrum."""
    expected = STEP * np.arange(1, POINTS + 1)
    if frequency.size != POINTS or not np.allclose(frequency, expected, rtol=1e-6):
        sys.exit("error: the AC sweep is not on the expected linear grid")
    spectrum = np.concatenate(([0.0], transfer * trapezoid_spectrum(frequency)))
    count = 2 * POINTS
    voltage = np.fft.irfft(spectrum, n=count) * count * STEP
    time = np.arange(count) / (count * STEP)
    return time, voltage


def plot(results, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    labels = {
        "victim": "victim transmit coil",
        "aggressors": "both aggressors in phase",
        "clock": "clock transmit coil",
    }
    for name, label in labels.items():
        frequency = results[name]["log_frequency"]
        magnitude = np.abs(results[name]["log_transfer"])
        axis.semilogx(frequency, 20 * np.log10(np.maximum(magnitude, 1e-6)), label=label)
    axis.set_xlim(1e7, 1e10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("receive voltage / transmit current (dB ohm)")
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend(loc="lower right", fontsize=8)
    command = COMMAND if corner == "typical" else f"{COMMAND} --corner {corner}"
    figure.text(0.01, 0.01, f"Made by {command} ({corner} corner, 400 ohm and 100 fF load)",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=pathlib.Path,
                        help="folder for the decks and logs (kept after the run)")
    parser.add_argument("--plot", type=pathlib.Path, default=PLOT)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("error: PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        sys.exit("error: ngspice is not on the PATH")
    if not CHANNEL.is_file():
        sys.exit(f"error: {CHANNEL} not found, run python3 channel/coils.py")
    header_text = header(pdk_root, args.corner)

    # Run the three drive cases
    if args.keep:
        args.keep.mkdir(parents=True, exist_ok=True)
        folder = pathlib.Path(tempfile.mkdtemp(prefix="check_pulse_", dir=args.keep))
    else:
        scratch = tempfile.TemporaryDirectory(prefix="check_pulse_")
        folder = pathlib.Path(scratch.name)
    cases = {"victim": ("tx",), "aggressors": ("ag1", "ag2"), "clock": ("ckt",)}
    results = {name: run(folder, name, driven, header_text) for name, driven in cases.items()}

    # Compare the FFT pulse with the transient
    victim = results["victim"]
    fft_time, fft_voltage = pulse_from_ac(victim["frequency"], victim["transfer"])
    window = fft_time <= STOP
    tran_voltage = np.interp(fft_time[window], victim["time"], victim["voltage"])
    peak = np.max(np.abs(tran_voltage))
    if peak < 1e-4:
        sys.exit("error: no pulse at the receive coil in the transient")
    error_pct = 100 * np.max(np.abs(tran_voltage - fft_voltage[window])) / peak

    # Crosstalk from the FFT pulses
    _, aggressor_voltage = pulse_from_ac(results["aggressors"]["frequency"],
                                         results["aggressors"]["transfer"])
    _, clock_voltage = pulse_from_ac(results["clock"]["frequency"],
                                     results["clock"]["transfer"])
    aggressor_pct = 100 * np.max(np.abs(aggressor_voltage)) / peak
    clock_pct = 100 * np.max(np.abs(clock_voltage)) / peak

    print(f"results at the {args.corner} corner")
    print(f"peak_mv_per_ma = {peak / AMPLITUDE:.3f}")
    print(f"aggressor_pct = {aggressor_pct:.3f}")
    print(f"clock_pct = {clock_pct:.3f}")
    print(f"pulse_error_pct = {error_pct:.3f}")

    plot(results, args.plot, args.corner)
    print(f"wrote {args.plot}")

    if error_pct > ERROR_BOUND_PCT:
        print(f"FAIL: transient and FFT pulses differ by {error_pct:.2f}% of the peak "
              f"(bound {ERROR_BOUND_PCT}%)")
        return 1
    print(f"PASS: transient and FFT pulses agree within {ERROR_BOUND_PCT}% of the peak")
    return 0


if __name__ == "__main__":
    sys.exit(main())
