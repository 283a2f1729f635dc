"""Tests of the model bench's measurements"""

import importlib.util
import json
import os
import re

import numpy as np
import pytest

from model.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
measure = bench.measure

STEP = 1e-12
UI = 800e-12

# Cells' netlist with the front end as its extraction gives it, flat
FLAT_FRONTEND = """.subckt rx_frontend rxp rxn ck_even ck_odd
X0 xcmp0_dp rxp xcmp0_tail vss sg13_lv_nmos w=3u l=0.13u
.ends rx_frontend
"""


@pytest.fixture(scope="module")
def flat_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "cells.spice"
    path.write_text(FLAT_FRONTEND)
    return str(path)


def square(time, period, delay, high=0.5, level=1.2, edge=40e-12):
    """Clock that starts low and rises at delay + n period, high for high * period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((high * period - phase) / edge + 1, 0, 1)
    return level * np.where(time < delay, 0.0, np.minimum(rising, falling))


# Strobe line
def edges_to_wave(time, rising, falling, level=1.2, edge=40e-12):
    """Waveform that starts low and rises and falls through level / 2 at the given times."""
    points = sorted([(when, +1) for when in rising] + [(when, -1) for when in falling])
    wave = np.zeros_like(time)
    for when, direction in points:
        ramp = np.clip((time - when) / edge + 0.5, 0, 1)
        wave = np.where(time >= when - edge / 2, ramp if direction > 0 else 1 - ramp, wave)
    return level * wave


def stepped_line(time, windows, rise_delays, fall_delays, extra=()):
    """Clock from 0.4 ns and a line whose delays follow the code held when each clock edge enters."""
    clock_rising = 0.4e-9 + 1.6e-9 * np.arange(40)
    clock_falling = clock_rising + UI
    clock = edges_to_wave(time, clock_rising, clock_falling)

    def delayed(edges, delays):
        out = []
        for when in edges:
            held = [index for index, (start, _, _) in enumerate(windows) if when >= start]
            out.append(when + delays[held[-1] if held else 0])
        return [when for when in out if when < time[-1]]
    rising = delayed(clock_rising, rise_delays) + list(extra)
    falling = delayed(clock_falling, fall_delays) + [when + 0.1e-9 for when in extra]
    return clock, edges_to_wave(time, rising, falling)


# Three codes, each measured on two clock edges; the edges counted from the clock's first rising edge
WINDOWS = [(0.0, 7.0e-9, 4), (7.1e-9, 13.0e-9, 11), (13.1e-9, 19.5e-9, 18)]


def test_swept_delays_read_each_code_apart():
    time = np.arange(0, 20e-9, STEP)
    # Rising edges take 40 ps a code and falling ones 25 ps, from 1.30 and 1.25 ns at the first code.
    rise_delays = [1.30e-9, 1.34e-9, 1.38e-9]
    fall_delays = [1.25e-9, 1.275e-9, 1.30e-9]
    clock, line = stepped_line(time, WINDOWS, rise_delays, fall_delays)
    rise, fall = measure.swept_delays(time, clock, line, 0.6, WINDOWS)
    assert rise == pytest.approx(rise_delays, abs=1e-12)
    assert fall == pytest.approx(fall_delays, abs=1e-12)

    # the same line with the two edges' delays the other way round
    clock, line = stepped_line(time, WINDOWS, fall_delays, rise_delays)
    rise, fall = measure.swept_delays(time, clock, line, 0.6, WINDOWS)
    assert rise == pytest.approx(fall_delays, abs=1e-12)
    assert fall == pytest.approx(rise_delays, abs=1e-12)


def test_swept_delays_fail_when_a_measured_edge_is_in_the_line_at_a_step():
    time = np.arange(0, 20e-9, STEP)
    clock, line = stepped_line(time, WINDOWS, [1.30e-9] * 3, [1.25e-9] * 3)
    # The second code's falling edge 11 enters at 9.2 ns and leaves at 10.45 ns, after this span ends.
    short = [WINDOWS[0], (7.1e-9, 10.3e-9, 11), WINDOWS[2]]
    with pytest.raises(MeasurementError):
        measure.swept_delays(time, clock, line, 0.6, short)
    # A code whose first measured edge enters before its step has ended
    early = [WINDOWS[0], (9.3e-9, 13.0e-9, 11), WINDOWS[2]]
    with pytest.raises(MeasurementError):
        measure.swept_delays(time, clock, line, 0.6, early)


def test_swept_delays_fail_on_an_extra_pulse_or_a_missing_edge():
    time = np.arange(0, 20e-9, STEP)
    clock, line = stepped_line(time, WINDOWS, [1.30e-9] * 3, [1.25e-9] * 3, extra=[8.4e-9])
    with pytest.raises(MeasurementError):
        measure.swept_delays(time, clock, line, 0.6, WINDOWS)
    clock, line = stepped_line(time, WINDOWS, [1.30e-9] * 3, [1.25e-9] * 3)
    with pytest.raises(MeasurementError):
        measure.swept_delays(time[:15000], clock[:15000], line[:15000], 0.6, WINDOWS)
    with pytest.raises(MeasurementError):
        measure.swept_delays(time, np.zeros_like(time), line, 0.6, WINDOWS)


def test_strobe_schedule_holds_each_code_until_its_edges_have_left():
    decks = bench.decks
    steps, stop = decks.strobe_schedule({"vdd_rx": 1.2}, range(0, 2))
    # Code 1 switches on at the bound after edge 5 (0.4 + 5 x 0.8 + 1.35 ns) and is measured from edge 8 on.
    assert steps[0] == (0, None, 4)
    assert steps[1][0] == 1 and steps[1][1] == pytest.approx(5.75e-9) and steps[1][2] == 8
    assert stop == pytest.approx(0.4e-9 + 9 * UI + 1.35e-9 + 1.65e-9 / 63)
    windows = decks.strobe_windows({"vdd_rx": 1.2}, range(0, 2))
    assert windows[0] == (0.0, pytest.approx(5.75e-9), 4)
    assert windows[1][0] == pytest.approx(5.81e-9) and windows[1][1] == pytest.approx(stop)
    for supply in (1.14, 1.2, 1.26):
        steps, stop = decks.strobe_schedule({"vdd_rx": supply}, range(16, 32))
        assert [code for code, _, _ in steps] == list(range(16, 32))
        for (code, _, edge), (_, change, _) in zip(steps, steps[1:]):
            assert change >= 0.4e-9 + (edge + 1) * UI + decks.strobe_bound({"vdd_rx": supply}, code)
    with pytest.raises(ValueError):
        decks.strobe_schedule({"vdd_rx": 1.2}, [3, 5])
    with pytest.raises(ValueError):
        decks.strobe_schedule({"vdd_rx": 1.2}, [])


def test_strobe_deck_runs_each_four_codes_from_their_own_operating_point():
    decks = bench.decks
    assert decks.strobe_runs(range(16, 25)) == [[16, 17, 18, 19], [20, 21, 22, 23], [24]]
    text = decks.strobe_deck({"vdd_rx": 1.2, "corner": "typical", "header": "header.spice"}, "cells.spice",
                             range(16, 24))
    body = text[text.index(".control"):].splitlines()
    assert [line.split()[1] for line in body if line.startswith("write")] == ["strobe16.raw", "strobe20.raw"]
    assert sum(line.startswith("tran") for line in body) == 2
    first = body[:body.index(next(line for line in body if line.startswith("tran")))]
    # Segments 1 to 16 are on from the start, 17 to 19 switch on one after another, and the rest stay off.
    assert sum("1.2 1 1.2" in line for line in first) == 16
    for segment in (17, 18, 19):
        assert any(line.startswith(f"alter @von{segment}[pwl] = [ 0 0 ") for line in first)
    assert not any("@von20" in line or "@von63" in line for line in first)


def test_strobe_bound_clears_the_line_at_each_supply():
    decks = bench.decks
    # The line's delay from the clock source at codes 0 and 63, from the transistor runs at slow, typical and fast
    measured = {1.14: (1.33e-9, 3.72e-9), 1.2: (0.92e-9, 2.42e-9), 1.26: (0.65e-9, 1.59e-9)}
    for supply, delays in measured.items():
        for code, delay in zip((0, 63), delays):
            assert 0.35e-9 <= decks.strobe_bound({"vdd_rx": supply}, code) - delay <= 0.8e-9, (supply, code)


def test_strobe_figures_take_the_worst_step_of_either_edge():
    rise = np.arange(64) * 40e-12
    fall = np.arange(64) * 38e-12
    rise[20:] += 15e-12
    fall[40:] += 22e-12
    step, reach, table = measure.strobe_figures(rise, fall)
    assert step == pytest.approx(60e-12)
    assert reach == pytest.approx(min(rise[-1], fall[-1]))
    assert table[0] == 0 and table[63] == pytest.approx(0.5 * (rise[63] + fall[63]))

    # the same steps with the edges swapped
    step, reach, _ = measure.strobe_figures(fall, rise)
    assert step == pytest.approx(60e-12)
    assert reach == pytest.approx(min(rise[-1], fall[-1]))


def test_a_backward_strobe_step_counts_by_its_size():
    rise = np.arange(64) * 40e-12
    rise[31:] -= 110e-12
    step, _, _ = measure.strobe_figures(rise, rise)
    assert step == pytest.approx(70e-12)


def test_strobe_figures_refuse_a_short_or_garbled_table():
    with pytest.raises(MeasurementError):
        measure.strobe_figures(np.arange(63), np.arange(64))
    broken = np.arange(64) * 40e-12
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        measure.strobe_figures(broken, np.arange(64) * 40e-12)


# Pulse
def pulse_waves(rise_at=1.5e-9, fall_at=5.5e-9, main=0.080, back=0.120):
    time = np.arange(0, 9.5e-9, STEP)
    din = square(time, 100e-9, rise_at, high=(fall_at - rise_at) / 100e-9)
    up = square(time, 100e-9, rise_at + 0.1e-9, high=0.4e-9 / 100e-9)
    dn = square(time, 100e-9, fall_at + 0.1e-9, high=0.4e-9 / 100e-9)
    difference = np.zeros_like(time)
    for start, sign in ((rise_at, +1), (fall_at, -1)):
        difference += sign * main * ((time > start + 0.15e-9) & (time < start + 0.5e-9))
        difference -= sign * back * ((time > start + 0.7e-9) & (time < start + 1.0e-9))
    # A kickback spike well before the first drive pulse must not count.
    difference += 0.3 * ((time > 0.5e-9) & (time < 0.52e-9))
    current = 0.02 * np.clip((time - rise_at) / 0.4e-9, 0, 1) * (time < rise_at + 0.6e-9)
    current -= 0.02 * np.clip((time - fall_at) / 0.4e-9, 0, 1) * (time < fall_at + 0.6e-9)
    # Three quarters of the current returns through tx_n, the rest through the coil's capacitance to ground.
    return {"time": time, "v(din)": din, "v(up)": up, "v(dn)": dn, "v(rx_p)": 0.6 + difference / 2,
            "v(rx_n)": 0.6 - difference / 2, "i(vcoil)": current, "i(vcoil_n)": -0.75 * current}


def test_pulse_figures_read_each_lobe_and_current():
    result = measure.pulse_figures(pulse_waves(main=0.080), 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    assert result["positive_mv"] == pytest.approx(80.0, abs=0.01)
    assert result["negative_mv"] == pytest.approx(80.0, abs=0.01)
    time = result["time_ps"]
    assert time[1] - time[0] == pytest.approx(2.0)
    # The record starts at the data edge's mid-point, 20 ps into its 40 ps ramp, so 200 ps later the current
    # has ramped for 220 ps of its 400 ps to 20 mA.
    current = result["current_ma"]
    assert np.interp(200.0, time, current["tx_p"]["rise"]) == pytest.approx(11.0, abs=0.05)
    assert np.interp(200.0, time, current["tx_p"]["fall"]) == pytest.approx(-11.0, abs=0.05)
    assert np.interp(200.0, time, current["tx_n"]["rise"]) == pytest.approx(-8.25, abs=0.05)
    assert np.interp(200.0, time, current["tx_n"]["fall"]) == pytest.approx(8.25, abs=0.05)
    assert current["tx_p"]["rise"][-1] == pytest.approx(0.0, abs=1e-6)


def test_pulse_figures_keep_each_polarity_apart():
    waves = pulse_waves()
    time = waves["time"]
    # Lower the negative lobe alone to 50 mV, then the positive one alone.
    lower = (time > 5.5e-9 + 0.15e-9) & (time < 5.5e-9 + 0.5e-9)
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    difference[lower] = -0.050
    waves["v(rx_p)"], waves["v(rx_n)"] = 0.6 + difference / 2, 0.6 - difference / 2
    result = measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    assert (result["positive_mv"], result["negative_mv"]) == pytest.approx((80.0, 50.0), abs=0.01)

    waves = pulse_waves()
    upper = (time > 1.5e-9 + 0.15e-9) & (time < 1.5e-9 + 0.5e-9)
    difference = waves["v(rx_p)"] - waves["v(rx_n)"]
    difference[upper] = 0.050
    waves["v(rx_p)"], waves["v(rx_n)"] = 0.6 + difference / 2, 0.6 - difference / 2
    result = measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    assert (result["positive_mv"], result["negative_mv"]) == pytest.approx((50.0, 80.0), abs=0.01)


@pytest.mark.parametrize("trace", ["i(vcoil)", "i(vcoil_n)"])
def test_pulse_figures_fail_without_either_terminal_current(trace):
    waves = pulse_waves()
    del waves[trace]
    with pytest.raises(MeasurementError, match=re.escape(trace)):
        measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))


def test_pulse_figures_fail_on_a_lost_edge():
    waves = pulse_waves()
    waves["v(din)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))
    waves = pulse_waves()
    waves["v(rx_p)"] = waves["v(rx_n)"].copy()
    with pytest.raises(MeasurementError, match="main lobe"):
        measure.pulse_figures(waves, 1.2, (1.5e-9, 1.7e-9), (5.5e-9, 5.7e-9))


ENV = {"corner": "typical", "header": "header.spice", "vdd": 1.2, "vdd_rx": 1.2}


def test_pulse_deck_records_the_current_at_both_terminals():
    text = bench.decks.pulse_deck(ENV, "cells.spice", [0])
    lines = text.splitlines()
    bridge = next(line.split() for line in lines if line.startswith("xbridge "))
    assert f"vcoil {bridge[-5]} tx_p 0" in lines and f"vcoil_n {bridge[-4]} tx_n 0" in lines
    assert all("i(vcoil) i(vcoil_n)" in line for line in lines if line.startswith((".save", "write")))


def small_signal_copies(netlist):
    """Lines of each copy of the small-signal deck, and the whole deck."""
    text = bench.decks.small_signal_deck(ENV, netlist)
    copies, tag = {}, None
    for line in text[:text.index(".control")].splitlines():
        if line.startswith("* copy "):
            tag = line.split()[2]
            copies[tag] = []
        elif tag and line.strip():
            copies[tag].append(line.split())
    return copies, text


def test_small_signal_deck_drives_each_terminal_with_its_bridge_removed(flat_netlist):
    copies, text = small_signal_copies(flat_netlist)
    for tag, coil, other in (("v", "tx", "ag1"), ("a", "ag1", "tx")):
        # The driven coil has no bridge, and an ac current from its die's ground at each terminal.
        terminals = {f"{tag}{coil}_p", f"{tag}{coil}_n"}
        assert not any("hbridge" in line and terminals & set(line) for line in copies[tag])
        for terminal in ("p", "n"):
            source = next(line for line in copies[tag] if line[0] == f"i{coil}_{terminal}")
            assert source[1:3] == ["vss", f"{tag}{coil}_{terminal}"]
        # Every other coil is held by its own bridge, as in the lane.
        held = next(line for line in copies[tag] if "hbridge" in line and f"{tag}{other}_n" in line)
        assert f"{tag}{other}_p" in held
        assert not any(line[0].startswith("r") for line in copies[tag])
    assert ".options rshunt=1e12" in text.splitlines()
    body = text[text.index(".control"):].splitlines()
    runs = [index for index, line in enumerate(body) if line.startswith("ac ")]
    assert len(runs) == 2
    between = body[runs[0]:runs[1]]
    assert "alter @itx_p[acmag] = 0" in between and "alter @itx_n[acmag] = 1" in between
    assert "alter @iag1_p[acmag] = 0" in between and "alter @iag1_n[acmag] = 1" in between
    assert "wrdata ac_victim_tx_p.txt v(vrx_p)-v(vrx_n)" in body[runs[0]:runs[1]]
    assert "wrdata ac_victim_tx_n.txt v(vrx_p)-v(vrx_n)" in body[runs[1]:]


def small_signal_folder(folder, frequency, skip=None):
    """Files of a small-signal run whose transimpedances are 1, 2, 3 and 4 ohm, and flat noise."""
    for value, name in enumerate(("victim_tx_p", "victim_tx_n", "aggressor_tx_p", "aggressor_tx_n"), start=1):
        if name != skip:
            np.savetxt(folder / f"ac_{name}.txt", np.column_stack((frequency, np.full(frequency.size, value),
                                                                   np.zeros(frequency.size))))
    ones, zeros = np.ones(frequency.size), np.zeros(frequency.size)
    np.savetxt(folder / "ac_integrating.txt", np.column_stack((frequency, 2 * ones, zeros, ones, zeros)))
    for name in ("input", "integrating", "set_detector", "reset_detector"):
        np.savetxt(folder / f"noise_{name}.txt", np.column_stack((frequency, 1e-9 * ones)))
    (folder / "bias.txt").write_text("integrating_clock 0.61\nintegrating_nodes 0.96 0.96\n")


def test_small_signal_results_keep_each_coil_and_terminal_apart(tmp_path):
    frequency = np.logspace(6, 10, 50)
    small_signal_folder(tmp_path, frequency)
    small = bench.small_signal_results(str(tmp_path), 40e-12)
    assert small["victim"]["tx_p"] == pytest.approx(np.full(50, 1.0))
    assert small["victim"]["tx_n"] == pytest.approx(np.full(50, 2.0))
    assert small["aggressor"]["tx_p"] == pytest.approx(np.full(50, 3.0))
    assert small["aggressor"]["tx_n"] == pytest.approx(np.full(50, 4.0))


@pytest.mark.parametrize("skip", ["victim_tx_n", "aggressor_tx_p"])
def test_small_signal_results_fail_without_a_terminal(tmp_path, skip):
    small_signal_folder(tmp_path, np.logspace(6, 10, 50), skip=skip)
    with pytest.raises(bench.BenchError, match=skip):
        bench.small_signal_results(str(tmp_path), 40e-12)


def test_small_signal_results_fail_on_a_garbled_terminal(tmp_path):
    small_signal_folder(tmp_path, np.logspace(6, 10, 50))
    (tmp_path / "ac_aggressor_tx_n.txt").write_text("1e6 1.0\n2e6 two 0\n")
    with pytest.raises(bench.BenchError, match="aggressor_tx_n"):
        bench.small_signal_results(str(tmp_path), 40e-12)


# Forwarded clock
def test_strobe_after_data_counts_from_the_edge_that_starts_the_ui():
    data = 1.1e-9 + np.arange(20) * UI
    strobes = 1.1e-9 + 0.3e-9 + np.arange(10) * 2 * UI
    assert measure.strobe_after_data(data, strobes, 40e-12, UI) == pytest.approx(340e-12)
    # A centre 10 ps into the next UI counts from that UI's edge, not from the one before.
    strobes = 1.1e-9 + UI - 30e-12 + np.arange(10) * 2 * UI
    assert measure.strobe_after_data(data, strobes, 40e-12, UI) == pytest.approx(10e-12)
    # Centres on the data edge, 3 ps before it at one strobe edge and 3 ps after at the next, average to the edge
    strobes = 1.1e-9 + 2 * UI - 40e-12 + np.arange(8) * 2 * UI + np.where(np.arange(8) % 2, 3e-12, -3e-12)
    assert min(measure.strobe_after_data(data, strobes, 40e-12, UI), UI - measure.strobe_after_data(
        data, strobes, 40e-12, UI)) == pytest.approx(0.0, abs=1e-13)


def test_strobe_after_data_needs_data_that_change_every_ui():
    data = 1.1e-9 + np.arange(20) * 2 * UI
    with pytest.raises(MeasurementError):
        measure.strobe_after_data(data, 1.5e-9 + np.arange(10) * 2 * UI, 40e-12, UI)


def test_halves_unwrap_the_odd_time_next_to_the_even_one():
    assert bench.measure.halves(790e-12, 10e-12, UI) == pytest.approx([790e-12, 810e-12])
    assert bench.measure.halves(10e-12, 790e-12, UI) == pytest.approx([10e-12, -10e-12])
    assert bench.measure.halves(1210e-12, 420e-12, UI) == pytest.approx([410e-12, 420e-12])


def test_detector_slope_of_a_known_ramp():
    time = np.arange(0, 10e-9, STEP)
    # a triangle that rises at 2 V/ns through zero every 1.6 ns
    phase = np.mod(time, 1.6e-9)
    wave = np.where(phase < 0.8e-9, -0.4 + 2e9 * phase, 1.2 - 2e9 * phase)
    assert measure.detector_slope(time, wave, 1e-9) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.detector_slope(time, -1.0 + 0 * wave, 1e-9)


# Noise
def test_rms_of_white_noise_and_its_aperture_weight():
    frequency = np.linspace(1e6, 1e9, 2001)
    density = np.full(frequency.size, 1e-9)
    assert measure.rms(frequency, density) == pytest.approx(1e-9 * np.sqrt(1e9 - 1e6), rel=1e-6)
    weight = measure.aperture_weight(frequency, 40e-12)
    assert weight[0] == pytest.approx(1.0, abs=1e-4)
    assert measure.aperture_weight(np.array([1 / 40e-12]), 40e-12)[0] == pytest.approx(0.0, abs=1e-12)
    # White noise through an even 40 ps average has a noise bandwidth of 1 / (2 * 40 ps) = 12.5 GHz.
    wide = np.linspace(0, 2e12, 400001)
    white = np.full(wide.size, 1e-9)
    assert measure.rms(wide, white, measure.aperture_weight(wide, 40e-12)) == pytest.approx(
        1e-9 * np.sqrt(12.5e9), rel=0.01)


def test_rms_refuses_a_garbled_spectrum():
    with pytest.raises(MeasurementError):
        measure.rms(np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0]))
    with pytest.raises(MeasurementError):
        measure.rms(np.array([3.0, 2.0, 1.0]), np.array([1.0, 1.0, 1.0]))
    with pytest.raises(MeasurementError):
        measure.rms(np.array([1.0, 2.0, 3.0]), np.array([1.0, np.nan, 1.0]))


# Comparator
def test_flip_point_of_a_clean_and_of_a_blurred_comparator():
    x = np.arange(-40, 40, 2.0) * 1e-3
    level, band = measure.flip_point(x, x > 13e-3)
    assert level == pytest.approx(13e-3, abs=1e-3) and band == 0.0
    # Decisions that alternate from 10 to 20 mV put the level in the middle of the band.
    decided = (x > 20e-3) | ((x > 10e-3) & (np.round(x * 500) % 2 == 0))
    level, band = measure.flip_point(x, decided)
    assert level == pytest.approx(15e-3, abs=1.1e-3) and band > 5e-3


def test_flip_point_fails_when_the_sweep_misses_the_threshold():
    x = np.arange(-40, 40, 2.0) * 1e-3
    with pytest.raises(MeasurementError):
        measure.flip_point(x, x > 1.0)
    with pytest.raises(MeasurementError):
        measure.flip_point(x, x > -1.0)
    with pytest.raises(MeasurementError):
        measure.flip_point(x[:-1], x > 0)


def test_threshold_step_cancels_offset_in_each_pair():
    # Code 2 at 17.2 mV and code 8 at 44.2 mV with 0.4 mV of offset: 4.5 mV a code, 8.2 mV at code 0.
    step, zero = measure.threshold_step((17.6e-3, 16.8e-3), (44.6e-3, 43.8e-3), (2, 8))
    assert step == pytest.approx(4.5e-3) and zero == pytest.approx(8.2e-3)
    with pytest.raises(MeasurementError):
        measure.threshold_step((44.6e-3, 43.8e-3), (17.6e-3, 16.8e-3), (2, 8))


def test_trim_step_follows_the_sign_magnitude_convention():
    # A +6 trim lowers a 17 mV level to 5 mV and a -6 trim raises it to 29 mV: 2 mV a code.
    assert measure.trim_step(17e-3, 5e-3, 29e-3, 6) == pytest.approx(2e-3)
    assert measure.trim_step(17e-3, 8e-3, 29e-3, 6) == pytest.approx(1.75e-3)
    with pytest.raises(MeasurementError, match="sign"):
        measure.trim_step(17e-3, 29e-3, 5e-3, 6)
    with pytest.raises(MeasurementError, match="2:1"):
        measure.trim_step(17e-3, 14e-3, 29e-3, 6)


ENV = {"corner": "typical", "header": "header.spice", "vdd": 1.2, "vdd_rx": 1.2}


def test_ramp_deck_wires_one_front_end_and_switches_only_the_differing_threshold_bits():
    deck = bench.decks.ramp_deck(ENV, "cells.spice")
    fronts = [line for line in deck.splitlines() if line.startswith("xfrontend ")]
    assert len(fronts) == 1 and "strongarm" not in deck.replace("rx_frontend", "")
    nets = fronts[0].split()
    trims = [nets[5 + 5 * index:10 + 5 * index] for index in range(4)]
    high = [[net == "vdd_rx" for net in trim] for trim in trims]
    assert high[0] == high[1] == [False] * 5
    assert high[2] == [False, True, True, False, False]
    assert high[3] == [False, True, True, False, True]
    assert nets[25:30] == ["vdd_rx", "threshold1", "threshold2", "vss_rx", "vss_rx"]
    changes = [line for line in deck.splitlines() if line.startswith("vthreshold")]
    assert len(changes) == 2 and all("pwl(0 0 " in line for line in changes)
    assert "ireceive_p vss_rx rx_p" in deck and "ireceive_n rx_n vss_rx" in deck
    assert "die_package" in deck and "signal_pad" in deck and "clock_buffers" in deck


def test_vernier_current_induces_the_level_and_turns_at_each_step():
    delay = 0.3e-9
    points = bench.decks.vernier_current(delay)
    times = np.array([when for when, _ in points])
    current = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    slopes = np.diff(current) / np.diff(times)
    assert np.allclose(np.abs(slopes) * bench.decks.MUTUAL, bench.decks.VERNIER_LEVEL)
    # The slope turns up at each step and down half a period later, so the current stays within one swing.
    rises = times[1:-1][(slopes[1:] > 0) & (slopes[:-1] < 0)]
    for cycle in range(bench.decks.VERNIER_CYCLES):
        step = bench.decks.VERNIER_START + cycle * 2 * UI + delay + bench.decks.vernier_delay(cycle)
        assert np.min(np.abs(rises - step)) < 1e-15
    swing = bench.decks.VERNIER_LEVEL / bench.decks.MUTUAL * (UI + bench.decks.VERNIER_STEP / 2)
    assert np.max(np.abs(current)) <= swing / 2 + 1e-9


def ramp_waves(levels, threshold_step=4.5e-3, offset=0.5e-3, trim=3e-3):
    """Ramp run of ideal comparators: threshold code c at c steps, the odd ones trimmed by +-6 steps."""
    (rise_start, rise_end), (fall_start, fall_end) = bench.decks.ramp_bounds()
    stop = bench.decks.ramp_stop()
    time = np.arange(0.0, stop, 5e-12)
    span = 0.09
    difference = np.interp(time, [0, rise_start, rise_end, fall_start, fall_end, stop],
                           [-span, -span, span, span, -span, -span])
    even = square(time, 2 * UI, bench.decks.RAMP_START + 0.2e-9)
    odd = square(time, 2 * UI, bench.decks.RAMP_START + 0.2e-9 + UI)
    code = np.where(time < rise_end + UI, 1, 7)
    waves = {"time": time, "v(rx_p)": difference / 2, "v(rx_n)": -difference / 2,
             "v(ck_even)": even, "v(ck_odd)": odd}
    trims = {"set_even": 0, "reset_even": 0, "set_odd": 6 * trim, "reset_odd": -6 * trim}
    for name, polarity, clock, _, _ in bench.decks.RAMP_COMPARATORS:
        wave = waves[f"v({clock})"]
        edges = measure.crossings(time, wave, 0.6, +1)
        dec = np.zeros_like(time)
        for edge, after in zip(edges, list(edges[1:]) + [stop]):
            seen = polarity * np.interp(edge + 40e-12, time, difference)
            level = code[np.searchsorted(time, edge)] * threshold_step + offset - trims[name]
            dec[(time >= edge + 100e-12) & (time < after)] = 1.2 * (seen > level)
        waves[f"v(dec_{name})"] = dec
    return waves


def test_ramp_results_read_known_threshold_and_trim_steps(tmp_path, monkeypatch):
    waves = ramp_waves({})
    monkeypatch.setattr(bench, "read_raw", lambda path: waves)
    found = bench.ramp_results(str(tmp_path), 1.2)
    assert found["threshold_step"] == pytest.approx(4.5e-3, abs=0.35e-3)
    assert found["threshold_zero"] == pytest.approx(0.5e-3, abs=2e-3)
    assert found["trim_step"] == pytest.approx(3e-3, abs=0.5e-3)
    assert found["trim_plus"] > 0 and found["trim_minus"] > 0


def test_ramp_results_fail_when_a_comparator_never_flips(tmp_path, monkeypatch):
    waves = ramp_waves({})
    waves["v(dec_reset_odd)"] = np.zeros_like(waves["time"])
    monkeypatch.setattr(bench, "read_raw", lambda path: waves)
    with pytest.raises(bench.BenchError, match="reset_odd"):
        bench.ramp_results(str(tmp_path), 1.2)


# Bench plumbing
def test_jobs_that_wait_for_a_missing_run_fail(tmp_path):
    job = bench.Job("vernier", lambda done: "", needs=["ramp"])
    with pytest.raises(bench.BenchError, match="ramp"):
        bench.run_jobs([job], str(tmp_path))


def test_record_puts_the_command_first(tmp_path):
    source = tmp_path / "figures.json"
    source.write_text(json.dumps({"corner": "slow", "ui_ps": 800.0}))
    target = tmp_path / "figures_slow.json"
    bench.record(str(source), str(target))
    text = json.loads(target.read_text())
    assert list(text)[0] == "generated_by" and text["ui_ps"] == 800.0


def test_rounded_keeps_six_significant_digits_everywhere():
    value = {"a": [1.23456789, {"b": -0.000123456789}], "c": 7, "d": "text"}
    assert bench.rounded(value) == {"a": [1.23457, {"b": -0.000123457}], "c": 7, "d": "text"}


def deck_lines(name, netlist="cells.spice"):
    env = dict(ENV)
    decks = bench.decks
    text = {"pulse": lambda: decks.pulse_deck(env, "cells.spice", [0, 1]),
            "strobe": lambda: decks.strobe_deck(env, "cells.spice", range(0, 4)),
            "clock": lambda: decks.clock_path_deck(env, "cells.spice", 1),
            "supply": lambda: decks.clock_supply_deck(env, "cells.spice", 20),
            "transmit_jitter": lambda: decks.transmit_jitter_deck(env, "cells.spice"),
            "receive_jitter": lambda: decks.receive_jitter_deck(env, "cells.spice", 20),
            "small": lambda: decks.small_signal_deck(env, netlist)}[name]()
    return [line.split() for line in text[:text.index(".control")].splitlines()
            if line.strip() and not line.startswith(("*", "+", "."))]


def nodes(line):
    if line[0][0] in "vbri":
        return line[1:3]
    names = [token for token in line[1:] if "=" not in token]
    return names[:-1]


@pytest.mark.parametrize("name, sources", [
    ("pulse", ["vtx", "xpackage", "vreturn_rx", "vdata"]),
    ("strobe", ["vreturn_rx"]),
    ("clock", ["vtx", "xpackage", "vreturn_rx", "vphase_ck0", "vphase_ck90", "vphase_ck180", "vphase_ck270",
               "vforward"]),
    ("supply", ["vtx", "xpackage", "vreturn_rx", "vforward"]),
    ("transmit_jitter", ["vtx", "xpackage", "vreturn_rx", "vphase_ck0", "vphase_ck90", "vphase_ck180",
                         "vphase_ck270", "vforward"]),
    ("receive_jitter", ["vreturn_rx"]),
    ("small", ["vtx", "xpackage", "vreturn_rx"])])
def test_each_die_reaches_the_bench_reference_only_through_its_package(name, sources, flat_netlist):
    print(f"{name} deck: dies apart")
    lines = deck_lines(name, flat_netlist)
    assert sorted(line[0] for line in lines if "0" in nodes(line)) == sorted(sources)
    instances = {line[0]: line[1:] for line in lines}
    assert instances["xpackage_rx"] == ["board_vdd_rx", "board_vss_rx", "vdd_rx", "vss_rx", "die_package"]
    assert instances["xdecoupling_rx"] == ["vdd_rx", "vss_rx", "decoupling"]
    if name not in ("strobe", "receive_jitter"):
        assert instances["xpackage"] == ["board_vdd", "0", "vdd", "vss", "die_package"]
        assert instances["xdecoupling"] == ["vdd", "vss", "decoupling"]
    # Receive-side bench clocks are referred to the receiving die's board return and enter through a pad
    clock = instances.get("vclock")
    if clock:
        assert clock[1] == "board_vss_rx"
        assert instances["xpad_clock"] == ["clock_board", "clock_pad", "vss_rx", "signal_pad"]
        assert instances["xclock"][2:4] == ["vdd_rx", "vss_rx"]


def test_frontend_node_follows_the_netlist(tmp_path, flat_netlist):
    # The extraction is flat, the schematic keeps each comparator's own subcircuit.
    assert bench.decks.frontend_node(flat_netlist, "xfrontend_n", "xcmp0.dp") == "xfrontend_n.xcmp0_dp"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt rx_frontend rxp rxn ck_even ck_odd\n"
                         "Xcmp0 rxp rxn ck_even t0 t1 t2 t3 t4 h0 h1 h2 h3 h4 set_even miss0 dec0 vdd vss strongarm\n"
                         ".ends rx_frontend\n")
    assert bench.decks.frontend_node(str(schematic), "xfrontend_n", "xcmp0.dp") == "xfrontend_n.xcmp0.dp"
    missing = tmp_path / "missing.spice"
    missing.write_text(".subckt strongarm a b\n.ends strongarm\n")
    with pytest.raises(ValueError):
        bench.decks.frontend_node(str(missing), "xfrontend_n", "xcmp0.dp")


# Stage jitter
def test_log_rms_of_a_single_pole_spectrum():
    print("single pole at 1 GHz, 10 nV/rtHz, 6 points a decade")
    frequency = np.logspace(6, 11, 31)
    density = 10e-9 / np.sqrt(1 + (frequency / 1e9) ** 2)
    expected = 10e-9 * np.sqrt(1e9 * (np.arctan(100) - np.arctan(1e-3)))
    assert measure.log_rms(frequency, density) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("damage", ["short", "falling", "negative", "zero_frequency"])
def test_log_rms_refuses_a_garbled_spectrum(damage):
    frequency = np.logspace(6, 11, 31)
    density = np.full(31, 1e-9)
    if damage == "short":
        density = density[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "negative":
        density[3] = -1e-9
    else:
        frequency[0] = 0.0
    with pytest.raises(MeasurementError):
        measure.log_rms(frequency, density)


def test_edge_slope_takes_the_slower_direction():
    print("rises in 100 ps and falls in 50 ps through 1.2 V")
    time = np.arange(0.0, 4e-9, STEP)
    corners = [(0.0, 0.0)]
    for rise, fall in ((0.5e-9, 1.3e-9), (2.1e-9, 2.9e-9)):
        corners += [(rise - 50e-12, 0.0), (rise + 50e-12, 1.0), (fall - 25e-12, 1.0), (fall + 25e-12, 0.0)]
    corners.append((4e-9, 0.0))
    wave = np.interp(time, *zip(*corners))
    slope = measure.edge_slope(time, 1.2 * wave, 0.6, 0.0)
    assert slope == pytest.approx(1.2 / 100e-12, rel=0.01)


def test_edge_slope_needs_both_directions_after_the_start():
    time = np.arange(0.0, 2e-9, STEP)
    wave = 1.2 * np.clip((time - 1e-9) / 100e-12, 0, 1)
    with pytest.raises(MeasurementError):
        measure.edge_slope(time, wave, 0.6, 0.0)


def test_stage_jitter_is_noise_over_slope():
    assert measure.stage_jitter(1e-3, 10e-3 / 1e-12) == pytest.approx(0.1e-12)
    for noise, slope in ((0.0, 1e10), (1e-3, 0.0), (float("nan"), 1e10), (1e-3, -1e10)):
        with pytest.raises(MeasurementError):
            measure.stage_jitter(noise, slope)


def test_quadrature_of_independent_contributions():
    assert measure.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert measure.quadrature([1e-12] * 4) == pytest.approx(2e-12)
    for values in ([], [1.0, -1.0], [1.0, float("inf")]):
        with pytest.raises(MeasurementError):
            measure.quadrature(values)


def test_stage_biases_check_every_stage_at_its_switching_point():
    lines = ["first 0.62 0.601\n", "second 0.55 0.598\n", "\n"]
    assert measure.stage_biases(lines, ["first", "second"], 0.6, 0.02) == {"first": 0.62, "second": 0.55}
    with pytest.raises(MeasurementError):
        measure.stage_biases(lines, ["first", "second", "third"], 0.6, 0.02)
    with pytest.raises(MeasurementError):
        measure.stage_biases(["first 0.62 0.95\n"], ["first"], 0.6, 0.02)
    with pytest.raises(MeasurementError):
        measure.stage_biases(["first 0.62\n"], ["first"], 0.6, 0.02)
    with pytest.raises(MeasurementError):
        measure.stage_biases(["first low 0.6\n"], ["first"], 0.6, 0.02)


def test_supply_shift_keeps_its_sign():
    nominal = np.array([8.1e-9, 9.7e-9, 11.3e-9])
    assert measure.supply_shift(nominal, nominal - 5e-12, UI) == pytest.approx(-5e-12)
    assert measure.supply_shift(nominal, nominal + 2e-12, UI) == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        measure.supply_shift(nominal, nominal[:2], UI)
    with pytest.raises(MeasurementError):
        measure.supply_shift(nominal, nominal + UI, UI)


def ramps(time, slope, period=1.6e-9, level=1.2):
    """A clock through level / 2 with the same slope on both edges."""
    rise = level / slope
    return square(time, period, 0.2e-9, level=level, edge=rise)


GROUPS = {"path": [("first", "a", "n1"), ("second", "n1", "n2")], "other": [("first", "a", "n1")]}


def test_path_jitter_sums_each_group_in_quadrature():
    print("stages of 1 and 2 mV at 10 and 20 mV/ps: 0.1 ps each")
    time = np.arange(0.0, 5e-9, STEP)
    waves = {"time": time, "v(vss)": np.zeros_like(time), "v(n1)": ramps(time, 10e-3 / 1e-12),
             "v(n2)": ramps(time, 20e-3 / 1e-12)}
    totals, stages = bench.path_jitter(GROUPS, {"first": 1e-3, "second": 2e-3}, waves, "v(vss)", 0.6, 0.0, "test")
    assert stages["first"] == pytest.approx(0.1e-12, rel=0.02)
    assert stages["second"] == pytest.approx(0.1e-12, rel=0.02)
    assert totals["path"] == pytest.approx(np.sqrt(2) * 0.1e-12, rel=0.02)
    assert totals["other"] == pytest.approx(0.1e-12, rel=0.02)
    del waves["v(n2)"]
    with pytest.raises(bench.BenchError):
        bench.path_jitter(GROUPS, {"first": 1e-3, "second": 2e-3}, waves, "v(vss)", 0.6, 0.0, "test")


def write_stage_run(place, biases, density=10e-9):
    frequency = np.logspace(6, 11, 31)
    with open(place / "bias.txt", "w") as handle:
        for name, output in biases.items():
            handle.write(f"{name} 0.6 {output}\n")
    for name in biases:
        np.savetxt(place / f"noise_{name}.txt", np.column_stack((frequency, np.full(31, density))))


def test_stage_noise_reads_each_stage(tmp_path):
    write_stage_run(tmp_path, {"first": 0.6, "second": 0.601})
    noise = bench.stage_noise(str(tmp_path), GROUPS, 0.6)
    expected = 10e-9 * np.sqrt(1e11 - 1e6)
    assert noise["first"] == pytest.approx(expected, rel=0.05)
    assert set(noise) == {"first", "second"}


def test_stage_noise_fails_off_its_switching_point_or_without_a_spectrum(tmp_path):
    write_stage_run(tmp_path, {"first": 0.6, "second": 0.9})
    with pytest.raises(bench.BenchError):
        bench.stage_noise(str(tmp_path), GROUPS, 0.6)
    write_stage_run(tmp_path, {"first": 0.6, "second": 0.6})
    os.remove(tmp_path / "noise_second.txt")
    with pytest.raises(bench.BenchError):
        bench.stage_noise(str(tmp_path), GROUPS, 0.6)


@pytest.mark.parametrize("deck", ["transmit", "receive"])
def test_jitter_decks_pin_each_stage_only_while_it_is_measured(deck):
    decks = bench.decks
    env = dict(ENV)
    if deck == "transmit":
        text, groups = decks.transmit_jitter_deck(env, "cells.spice"), decks.TRANSMIT_STAGES
    else:
        text, groups = decks.receive_jitter_deck(env, "cells.spice", 20), decks.RECEIVE_STAGES
    control = text[text.index(".control"):].splitlines()
    clamps = decks.stage_clamps(groups)
    for name, node, output in decks.unique_stages(groups):
        assert f"rpin_{name} pin_{name} {node} {decks.PIN_OFF:g}" in text
        noise = next(index for index, line in enumerate(control) if line.startswith(f"noise v({output},"))
        engaged = max(index for index in range(noise) if control[index] == f"alter rpin_{name} = {decks.PIN_ON:g}")
        released = noise + control[noise:].index(f"alter rpin_{name} = {decks.PIN_OFF:g}")
        others = [line for line in control[engaged + 1:released]
                  if line.startswith("alter rpin_") and line.endswith(f" = {decks.PIN_ON:g}")]
        assert others == []
        held = [f"alter rpin_{clamp} = {decks.PIN_ON:g}" for clamp in clamps.get(name, [])]
        assert control[engaged - len(held):engaged] == held
    if deck == "receive":
        assert f"xstrobe ck {bench.decks.strobe_ties(20, 'vdd_rx', 'vss_rx')} ck_strobe" in text


def test_stage_clamps_hold_the_output_two_stages_on_within_each_chain():
    decks = bench.decks
    groups = {"chain": [("first", "a", "b"), ("second", "b", "c"), ("third", "c", "d"), ("fourth", "d", "e")]}
    assert decks.stage_clamps(groups) == {"first": ["third"], "second": ["fourth"]}
    branched = dict(groups, other=[("first", "a", "b"), ("second", "b", "c"), ("side", "c", "f")])
    assert decks.stage_clamps(branched)["first"] == ["third", "side"]
    control = decks._stage_control(groups, 1.2, "vss")
    engaged = control.index(f"alter rpin_third = {decks.PIN_ON:g}")
    measured = control.index(f"alter rpin_first = {decks.PIN_ON:g}")
    released = control.index(f"alter rpin_third = {decks.PIN_OFF:g}")
    assert engaged < measured < released
    assert any(line.startswith("noise v(b,vss)") for line in control[engaged:released])
