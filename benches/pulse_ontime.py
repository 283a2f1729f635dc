#!/usr/bin/env python3
"""pulse on-time bench reduction"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from waveform import WaveformError, crossings, read_wrdata

ONTIME_LOW = 330e-12
ONTIME_HIGH = 420e-12
TAGS = ("0", "1", "2", "3", "ck")


class OntimeError(RuntimeError):
    pass


def pulses(time, value, half):
    """Start and width of every complete pulse above half."""
    rise = crossings(time, value, half, +1)
    fall = crossings(time, value, half, -1)
    found = []
    for start in rise:
        later = fall[fall > start]
        if len(later):
            found.append((start, later[0] - start))
    return found


def measure(waves):
    """On-time of up and dn for each width code and the clock setting, their start skew, and the glitch count."""
    waves = {name.lower(): value for name, value in waves.items()}
    for key in ["time", "v(vdd)", "v(upg)", "v(dng)"] + [f"v({kind}{tag})" for tag in TAGS
                                                            for kind in ("up", "dn", "din")]:
        if key not in waves:
            raise OntimeError(f"{key} is missing from the waveform file")
    time = waves["time"]
    half = 0.5 * waves["v(vdd)"].max()
    # Time each pulse from its own data edge
    result = {}
    for tag in TAGS:
        din = waves[f"v(din{tag})"]
        rising = crossings(time, din, half, +1)
        falling = crossings(time, din, half, -1)
        if len(rising) != 1 or len(falling) != 1:
            raise OntimeError(f"expected one rising and one falling edge on din{tag}")
        found = {}
        for kind, edge in (("up", rising[0]), ("dn", falling[0])):
            pulse = pulses(time, waves[f"v({kind}{tag})"], half)
            if len(pulse) != 1:
                raise OntimeError(f"expected one {kind} pulse for {tag}, found {len(pulse)}")
            start, width = pulse[0]
            if start < edge:
                raise OntimeError(f"the {kind} pulse for {tag} starts before its data edge")
            found[kind] = (start - edge, width)
        both = (waves[f"v(up{tag})"] > half) & (waves[f"v(dn{tag})"] > half)
        if both.any():
            raise OntimeError(f"up and dn overlap for {tag}")
        result[tag] = found

    # Count the pulses that the glitch makes
    glitch = sum(len(crossings(time, waves[key], half, +1)) for key in ("v(upg)", "v(dng)"))
    return result, glitch


def width_code(result):
    """The width code whose on-times lie within the window, nearest its middle, or -1 when none does."""
    middle = 0.5 * (ONTIME_LOW + ONTIME_HIGH)
    best, distance = -1, None
    for code in range(4):
        widths = [width for _, width in result[str(code)].values()]
        if min(widths) >= ONTIME_LOW and max(widths) <= ONTIME_HIGH:
            away = max(abs(width - middle) for width in widths)
            if distance is None or away < distance:
                best, distance = code, away
    return best


def nearest_ontime(result):
    """Worse on-time of the width code whose worse on-time lies nearest the middle of the window."""
    middle = 0.5 * (ONTIME_LOW + ONTIME_HIGH)
    worst = []
    for code in range(4):
        widths = [width for _, width in result[str(code)].values()]
        worst.append(max(widths, key=lambda width: abs(width - middle)))
    return min(worst, key=lambda width: abs(width - middle))


def report(result, glitch):
    lines = []
    for tag in TAGS:
        name = "clock" if tag == "ck" else f"w{tag}"
        for kind in ("up", "dn"):
            lines.append((f"{kind}_{tag}_ps", result[tag][kind][1] * 1e12))
        widths = [result[tag][kind][1] for kind in ("up", "dn")]
        centre = 100e-12 if tag == "ck" else 0.5 * (ONTIME_LOW + ONTIME_HIGH)
        worst = max(widths) if max(widths) - centre > centre - min(widths) else min(widths)
        lines.append(("clock_ontime_ps" if tag == "ck" else f"ontime_{name}_ps", worst * 1e12))
        skew = abs(result[tag]["up"][0] - result[tag]["dn"][0])
        lines.append(("clock_start_skew_ps" if tag == "ck" else f"start_skew_{name}_ps", skew * 1e12))
    lines.append(("width_code", width_code(result)))
    lines.append(("ontime_nearest_ps", nearest_ontime(result) * 1e12))
    lines.append(("glitch_pulses", glitch))
    return lines


def synthetic(up_width=380e-12, dn_width=360e-12, dn_lag=0.0, garble=None):
    """Waveforms with known pulses on every tag, the same on each."""
    time = np.arange(0, 5e-9, 1e-12)
    supply = 1.2

    def level(start, stop):
        return supply * ((time > start) & (time < stop))

    waves = {"time": time, "v(vdd)": np.full_like(time, supply), "v(upg)": level(1.3e-9, 1.4e-9),
             "v(dng)": np.zeros_like(time)}
    for tag in TAGS:
        scale = 0.3 if tag == "ck" else 1.0
        waves[f"v(din{tag})"] = level(1e-9, 3e-9)
        waves[f"v(up{tag})"] = level(1.2e-9, 1.2e-9 + scale * up_width)
        waves[f"v(dn{tag})"] = level(3.2e-9 + dn_lag, 3.2e-9 + dn_lag + scale * dn_width)
    if garble == "missing":
        del waves["v(dn2)"]
    elif garble == "overlap":
        waves["v(up1)"] = level(1.2e-9, 3.3e-9)
    elif garble == "silent":
        waves["v(up0)"] = np.zeros_like(time)
    return waves


def self_test():
    """Known answers, both orders of unequal widths, and broken inputs."""
    print("pulse_ontime: self test")
    failed = 0

    def check(name, value, expected, tolerance):
        nonlocal failed
        good = abs(value - expected) <= tolerance
        failed += not good
        print(f"  {'ok  ' if good else 'FAIL'} {name}: {value:.1f}, expected {expected:.1f}")

    values = dict(report(*measure(synthetic())))
    check("up on-time", values["up_1_ps"], 380, 2)
    check("worst of 380 and 360", values["ontime_w1_ps"], 360, 2)
    check("worst of a short up", dict(report(*measure(synthetic(340e-12, 400e-12))))["ontime_w1_ps"], 340, 2)
    check("worst of a long dn", dict(report(*measure(synthetic(360e-12, 440e-12))))["ontime_w1_ps"], 440, 2)
    check("skew of a late dn", dict(report(*measure(synthetic(dn_lag=40e-12))))["start_skew_w1_ps"], 40, 2)
    check("skew of an early dn", dict(report(*measure(synthetic(dn_lag=-40e-12))))["start_skew_w1_ps"], 40, 2)
    check("width code inside", values["width_code"], 0, 0)
    check("width code outside", dict(report(*measure(synthetic(300e-12, 300e-12))))["width_code"], -1, 0)
    check("glitch", values["glitch_pulses"], 1, 0)
    for garble in ("missing", "overlap", "silent"):
        try:
            measure(synthetic(garble=garble))
        except OntimeError as error:
            print(f"  ok   {garble} input fails: {error}")
        else:
            failed += 1
            print(f"  FAIL {garble} input was accepted")
    print(f"pulse_ontime: self test {'failed' if failed else 'passed'}")
    return failed == 0


def main():
    if sys.argv[1:] == ["--self-test"]:
        sys.exit(0 if self_test() else 1)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"pulse_ontime: reading {path}", file=sys.stderr)
    try:
        lines = report(*measure(read_wrdata(path)))
    except (WaveformError, OntimeError) as error:
        sys.exit(f"pulse_ontime: {error}")
    for name, value in lines:
        print(f"{name} = {value:.1f}" if name.endswith("ps") else f"{name} = {value}")


if __name__ == "__main__":
    main()
