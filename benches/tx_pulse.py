#!/usr/bin/env python3
"""transmit pulse bench reduction"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from waveform import WaveformError, crossings, read_wrdata

UI = 800e-12
# A flat slow lobe at width code 2 or 3 stays above half its peak until about 1.1 ns after the data edge.
LOBE_SEARCH = 1.6e-9
SIGNALS = ("v(vdd)", "v(rxp)", "v(rxn)", "v(din)", "v(up)", "v(dn)", "i(vcoil)", "i(vpulse)", "i(vbridge)",
           "v(width0)", "v(width1)")


class PulseError(RuntimeError):
    pass


def main_lobe(time, received, start, sign):
    """Peak, 80% span and half-height edges of the lobe of the given sign within LOBE_SEARCH of start."""
    index = np.nonzero((time >= start) & (time <= start + LOBE_SEARCH))[0]
    if len(index) < 3:
        raise PulseError(f"no samples in the {LOBE_SEARCH * 1e9:.1f} ns after {start * 1e9:.2f} ns")
    signed = sign * received
    top = index[np.argmax(signed[index])]
    peak = signed[top]
    if peak <= 0:
        raise PulseError(f"no {'positive' if sign > 0 else 'negative'} main lobe after {start * 1e9:.2f} ns")
    if -signed[index[0]:top + 1].min() > peak:
        raise PulseError(f"the lobe after {start * 1e9:.2f} ns follows a larger one of the other sign")

    # Walk out from the peak to a level, interpolating the crossing on each side
    def span(level):
        low = top
        while low > index[0] and signed[low - 1] >= level:
            low -= 1
        high = top
        while high < index[-1] and signed[high + 1] >= level:
            high += 1
        if low == index[0] or high == index[-1]:
            raise PulseError(f"the lobe after {start * 1e9:.2f} ns does not fall below {level * 1e3:.1f} mV")
        first = np.interp(level, signed[low - 1:low + 1], time[low - 1:low + 1])
        last = np.interp(-level, -signed[high:high + 2], time[high:high + 2])
        return first, last

    flat_start, flat_end = span(0.8 * peak)
    half_start, half_end = span(0.5 * peak)

    # Take the return lobe as the largest swing of the other sign up to one UI after the centre
    after = np.nonzero((time > half_end) & (time <= 0.5 * (half_start + half_end) + UI))[0]
    if len(after) < 3:
        raise PulseError(f"no samples after the lobe that follows {start * 1e9:.2f} ns")
    back = max(0.0, -signed[after].min())
    return peak, flat_end - flat_start, half_start, half_end, back


def drive_pulse(time, drive, edge, half):
    """Start and width of the first drive pulse after the data edge."""
    rises = crossings(time, drive, half, +1)
    falls = crossings(time, drive, half, -1)
    rises = rises[rises > edge]
    if not len(rises):
        raise PulseError(f"no drive pulse after the edge at {edge * 1e9:.2f} ns")
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise PulseError(f"the drive pulse from {rises[0] * 1e9:.2f} ns never ends")
    return rises[0], falls[0] - rises[0]


def measure(waves):
    """Figures of one rising and one falling data edge; raises PulseError on a missing or odd waveform."""
    waves = {name.lower(): value for name, value in waves.items()}
    for key in ("time",) + SIGNALS:
        if key not in waves:
            raise PulseError(f"{key} is missing from the waveform file")
    time = waves["time"]
    supply = waves["v(vdd)"].max()
    if not 0.9 < supply < 1.5:
        raise PulseError(f"transmit supply of {supply:.3f} V is outside any corner")
    half = 0.5 * supply
    received = waves["v(rxp)"] - waves["v(rxn)"]
    pulse_current = -waves["i(vpulse)"]
    bridge_current = -waves["i(vbridge)"]

    # Find the data edges
    rising = crossings(time, waves["v(din)"], half, +1)
    falling = crossings(time, waves["v(din)"], half, -1)
    if len(rising) != 1 or len(falling) != 1:
        raise PulseError(f"expected one rising and one falling data edge, found {len(rising)} and {len(falling)}")

    edges = {}
    for name, edge, sign, drive in (("rise", rising[0], +1, "v(up)"), ("fall", falling[0], -1, "v(dn)")):
        if edge + 2 * UI > time[-1]:
            raise PulseError(f"the run ends within two UI of the {name} edge")

        # Measure the lobe and the drive pulse from the data edge
        peak, flat, half_start, half_end, back = main_lobe(time, received, edge, sign)
        centre = 0.5 * (half_start + half_end)
        later = sign * np.interp(centre + UI, time, received)
        drive_start, ontime = drive_pulse(time, waves[drive], edge, half)

        # Integrate each supply over two UI from the edge
        window = (time >= edge) & (time <= edge + 2 * UI)
        pulse_energy = np.trapezoid(pulse_current[window] * supply, time[window])
        bridge_energy = np.trapezoid(bridge_current[window] * supply, time[window])
        edges[name] = dict(peak=peak, flat=flat, back=back, start=half_start - edge, centre=centre - edge,
                           isi=abs(later) / peak * 100, ontime=ontime, drive=drive_start - edge,
                           pulse_energy=pulse_energy, bridge_energy=bridge_energy,
                           coil=np.abs(waves["i(vcoil)"][window]).max())
    code = sum(weight * int(np.median(waves[f"v(width{bit})"]) > half) for bit, weight in ((0, 1), (1, 2)))
    return edges, code


def figures(edges, code):
    """Printed figures, each the worse of the two polarities where a limit applies."""
    rise, fall = edges["rise"], edges["fall"]
    return [
        ("width_code", code),
        ("peak_rise_mv", rise["peak"] * 1e3), ("peak_fall_mv", fall["peak"] * 1e3),
        ("peak_min_mv", min(rise["peak"], fall["peak"]) * 1e3),
        ("flat_ps", min(rise["flat"], fall["flat"]) * 1e12),
        ("return_mv", max(rise["back"], fall["back"]) * 1e3),
        ("return_ratio", max(rise["back"] / rise["peak"], fall["back"] / fall["peak"])),
        ("start_rise_ps", rise["start"] * 1e12), ("start_fall_ps", fall["start"] * 1e12),
        ("centre_rise_ps", rise["centre"] * 1e12), ("centre_fall_ps", fall["centre"] * 1e12),
        ("start_skew_ps", abs(rise["start"] - fall["start"]) * 1e12),
        ("centre_skew_ps", abs(rise["centre"] - fall["centre"]) * 1e12),
        ("ontime_ps", max(rise["ontime"], fall["ontime"]) * 1e12),
        ("ontime_min_ps", min(rise["ontime"], fall["ontime"]) * 1e12),
        ("isi_pct", max(rise["isi"], fall["isi"])),
        ("coil_peak_ma", max(rise["coil"], fall["coil"]) * 1e3),
        ("pulse_generator_pj_per_transition", 0.5 * (rise["pulse_energy"] + fall["pulse_energy"]) * 1e12),
        ("hbridge_pj_per_transition", 0.5 * (rise["bridge_energy"] + fall["bridge_energy"]) * 1e12),
        ("tx_pj_per_transition", 0.5 * (rise["pulse_energy"] + fall["pulse_energy"] + rise["bridge_energy"]
                                        + fall["bridge_energy"]) * 1e12),
    ]


def synthetic(rise_peak=0.07, fall_peak=0.07, fall_lag=0.0, spike=0.0, garble=None):
    """Waveforms of a known pair of lobes: a 300 ps flat top with 50 ps cosine edges, 400 ps after each edge,
    and optionally a cosine return spike of the given fraction of the peak 500 to 700 ps after the lobe starts."""
    time = np.arange(0, 7e-9, 1e-12)
    supply = 1.2
    din = supply * np.clip((time - 1e-9) / 60e-12, 0, 1) * np.clip((4.06e-9 - time) / 60e-12, 0, 1)

    def lobe(start, peak):
        rise = np.clip((time - start) / 50e-12, 0, 1)
        fall = np.clip((start + 400e-12 - time) / 50e-12, 0, 1)
        shape = 0.5 - 0.5 * np.cos(np.pi * np.minimum(rise, fall))
        tail = -0.05 * peak * ((time > start + UI) & (time < start + 2 * UI))
        phase = np.clip((time - start - 500e-12) / 200e-12, 0, 1)
        back = -spike * peak * (0.5 - 0.5 * np.cos(2 * np.pi * phase))
        return peak * shape + tail + back

    def pulse(start, width):
        return supply * ((time > start) & (time < start + width))

    received = lobe(1.4e-9, rise_peak) - lobe(4.4e-9 + fall_lag, fall_peak)
    waves = {"time": time, "v(vdd)": np.full_like(time, supply), "v(rxp)": 0.6 + 0.5 * received,
             "v(rxn)": 0.6 - 0.5 * received, "v(din)": din, "v(up)": pulse(1.2e-9, 380e-12),
             "v(dn)": pulse(4.2e-9 + fall_lag, 360e-12), "i(vcoil)": np.full_like(time, 1e-3),
             "i(vpulse)": np.full_like(time, -1e-3), "i(vbridge)": np.full_like(time, -2e-3),
             "v(width0)": np.zeros_like(time), "v(width1)": np.full_like(time, supply)}
    if garble == "missing":
        del waves["v(dn)"]
    elif garble == "swapped":
        waves["v(rxp)"], waves["v(rxn)"] = waves["v(rxn)"], waves["v(rxp)"]
    elif garble == "flat":
        waves["v(rxp)"] = waves["v(rxn)"]
    elif garble == "short":
        waves = {name: value[time < 4.5e-9] for name, value in waves.items()}
    return waves


def self_test():
    """Known answers, both orders of unequal lobes, and broken inputs."""
    print("tx_pulse: self test")
    values = dict(figures(*measure(synthetic())))
    # The flat top is 300 ps plus the parts of the 50 ps cosine edges above 80%.
    expected_flat = 300e-12 + 2 * 50e-12 * (1 - np.arccos(1 - 2 * 0.8) / np.pi)
    checks = [
        ("peak", values["peak_min_mv"], 70.0, 0.5),
        ("flat", values["flat_ps"], expected_flat * 1e12, 2.0),
        ("centre", values["centre_rise_ps"], 570.0, 2.0),
        ("start", values["start_rise_ps"], 395.0, 2.0),
        ("ontime", values["ontime_ps"], 380.0, 2.0),
        ("ontime_min", values["ontime_min_ps"], 360.0, 2.0),
        ("isi", values["isi_pct"], 5.0, 0.2),
        ("energy", values["tx_pj_per_transition"], 3e-3 * 1.2 * 2 * UI * 1e12, 0.05),
        ("pulse generator energy", values["pulse_generator_pj_per_transition"], 1e-3 * 1.2 * 2 * UI * 1e12, 0.05),
        ("bridge energy", values["hbridge_pj_per_transition"], 2e-3 * 1.2 * 2 * UI * 1e12, 0.05),
        ("skew", values["centre_skew_ps"], 0.0, 1.0),
        ("return of the tail alone", values["return_mv"], 3.5, 0.1),
        ("width code", values["width_code"], 2, 0),
    ]
    for name, value in dict(figures(*measure(synthetic(fall_lag=30e-12)))).items():
        if name == "centre_skew_ps":
            checks.append(("skew of a late fall", value, 30.0, 1.0))
    for name, value in dict(figures(*measure(synthetic(fall_lag=-30e-12)))).items():
        if name == "start_skew_ps":
            checks.append(("skew of an early fall", value, 30.0, 1.0))
    spiked = dict(figures(*measure(synthetic(spike=1.5))))
    checks.append(("return spike", spiked["return_mv"], 105.0, 0.5))
    checks.append(("return ratio", spiked["return_ratio"], 1.5, 0.01))
    checks.append(("smaller fall", dict(figures(*measure(synthetic(0.08, 0.06))))["peak_min_mv"], 60.0, 0.5))
    checks.append(("smaller rise", dict(figures(*measure(synthetic(0.06, 0.08))))["peak_min_mv"], 60.0, 0.5))
    failed = 0
    for name, value, expected, tolerance in checks:
        good = abs(value - expected) <= tolerance
        failed += not good
        print(f"  {'ok  ' if good else 'FAIL'} {name}: {value:.2f}, expected {expected:.2f}")
    for garble in ("missing", "swapped", "flat", "short"):
        try:
            measure(synthetic(garble=garble))
        except PulseError as error:
            print(f"  ok   {garble} input fails: {error}")
        else:
            failed += 1
            print(f"  FAIL {garble} input was accepted")
    try:
        read_wrdata("/nonexistent/waves.txt")
    except WaveformError as error:
        print(f"  ok   missing file fails: {error}")
    else:
        failed += 1
        print("  FAIL missing file was accepted")
    print(f"tx_pulse: self test {'failed' if failed else 'passed'}")
    return failed == 0


def main():
    if sys.argv[1:] == ["--self-test"]:
        sys.exit(0 if self_test() else 1)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"tx_pulse: reading {path}", file=sys.stderr)
    try:
        edges, code = measure(read_wrdata(path))
    except (WaveformError, PulseError) as error:
        sys.exit(f"tx_pulse: {error}")
    for name, edge in edges.items():
        print(f"tx_pulse: {name}: peak {edge['peak'] * 1e3:.1f} mV, 80% span {edge['flat'] * 1e12:.0f} ps, "
              f"centre {edge['centre'] * 1e12:.0f} ps and drive {edge['drive'] * 1e12:.0f} ps after the edge, "
              f"on-time {edge['ontime'] * 1e12:.0f} ps", file=sys.stderr)
    for name, value in figures(edges, code):
        if name == "width_code":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}" if name.endswith(("pct", "ma", "transition", "ratio")) else f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()
