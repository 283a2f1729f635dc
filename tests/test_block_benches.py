"""Tests of the block benches' figures"""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
UI = 800e-12


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


serialiser_boundary = load("serialiser_boundary")
pulse_ontime = load("pulse_ontime")
tx_pulse = load("tx_pulse")
frontend_pattern = load("frontend_pattern")
clock_doublet = load("clock_doublet")
strobe_delay = load("strobe_delay")
rx_clocking = load("rx_clocking")
sampler_window = load("sampler_window")


def square(time, edges, first, supply=1.2, edge=50e-12):
    """A logic waveform starting at level first that toggles at each edge with linear edges."""
    level = np.full_like(time, float(first))
    for index, when in enumerate(edges):
        target = float(first) if index % 2 else 1.0 - first
        ramp = np.clip((time - when) / edge + 0.5, 0, 1)
        level = np.where(time >= when - edge / 2, (1 - ramp) * (1.0 - target) + ramp * target, level)
    return supply * level


# Serialiser boundary bits
def serialiser_waves(runt=None, flip=None):
    """30 nibbles on ck0, dout carrying them 3.2 UI later; optionally a runt pulse or one flipped bit."""
    time = np.arange(0, 102.5e-9, 5e-12)
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 120)
    bits[60:63] = [0, 1, 0]
    edges0 = 2e-9 + 4 * UI * np.arange(30)
    waves = {"time": time, "v(ck0)": np.zeros_like(time), "v(vdd_ser)": np.full_like(time, 1.2),
             "i(vser)": np.full_like(time, -1e-3)}
    for edge in edges0:
        waves["v(ck0)"] += 1.2 * ((time > edge) & (time < edge + 2 * UI))
    for position in range(4):
        column = bits[position::4]
        waves[f"v(pat{position})"] = 1.2 * column[np.clip(np.searchsorted(edges0, time + 2 * UI) - 1, 0, 29)]
        waves[f"v(pat{position})"][time < edges0[0] - 2 * UI] = 0
    sent = bits.copy()
    if flip is not None:
        sent[flip] ^= 1
    latency = 3 * UI + 200e-12
    starts = 2e-9 + UI * np.arange(120) + latency
    changes = [starts[index] for index in range(1, 120) if sent[index] != sent[index - 1]]
    dout = square(time, changes, sent[0])
    if runt is not None:
        at = starts[100] + 100e-12
        dout = np.where((time > at) & (time < at + runt), 1.2 - dout, dout)
    waves["v(dout)"] = dout
    return waves


def test_serialiser_narrowest_pulse_is_one_ui():
    figures = serialiser_boundary.measure(serialiser_waves())
    assert figures["min_pulse_ps"] == pytest.approx(800, abs=5)
    assert figures["bit_errors"] == 0


def test_serialiser_runt_sets_the_narrowest_pulse():
    figures = serialiser_boundary.measure(serialiser_waves(runt=300e-12))
    assert figures["min_pulse_ps"] == pytest.approx(300, abs=10)


def test_serialiser_flipped_bit_is_counted():
    assert serialiser_boundary.measure(serialiser_waves(flip=70))["bit_errors"] == 1


def test_serialiser_missing_column_fails():
    waves = serialiser_waves()
    del waves["v(dout)"]
    with pytest.raises(serialiser_boundary.SerialiserError):
        serialiser_boundary.measure(waves)


def test_serialiser_flat_output_fails():
    waves = serialiser_waves()
    waves["v(dout)"] = np.zeros_like(waves["time"])
    with pytest.raises(serialiser_boundary.SerialiserError):
        serialiser_boundary.measure(waves)


# Pulse on-time
def ontimes(up_dn):
    return {str(code): {"up": (0.0, up * 1e-12), "dn": (0.0, dn * 1e-12)} for code, (up, dn) in enumerate(up_dn)}


def test_ontime_nearest_takes_the_worse_edge_of_the_best_code():
    result = ontimes([(300, 310), (350, 345), (400, 390), (450, 440)])
    assert pulse_ontime.nearest_ontime(result) * 1e12 == pytest.approx(400)


def test_ontime_nearest_picks_a_long_dn_over_a_short_up():
    result = ontimes([(250, 260), (380, 430), (500, 500), (600, 600)])
    assert pulse_ontime.nearest_ontime(result) * 1e12 == pytest.approx(430)


def test_ontime_from_waveforms_and_broken_inputs():
    assert pulse_ontime.self_test()
    values = dict(pulse_ontime.report(*pulse_ontime.measure(pulse_ontime.synthetic(190e-12, 180e-12))))
    assert values["ontime_nearest_ps"] == pytest.approx(180, abs=2)


# Transmit pulse
def test_tx_pulse_known_answers_and_broken_inputs():
    assert tx_pulse.self_test()


# Front-end pattern
PATTERN = np.array([int(bit) for bit in "000000100001000010000100001111110111101111011110111100001010100000"])


def test_frontend_clean_pattern_has_no_errors():
    errors = frontend_pattern.case_errors(PATTERN, PATTERN.copy(), 6)
    assert set(errors.values()) == {0}


def test_frontend_error_lands_in_its_own_case():
    received = PATTERN.copy()
    received[11] ^= 1
    assert frontend_pattern.case_errors(PATTERN, received, 6) == {
        "errors_010_even": 0, "errors_010_odd": 1, "errors_101_even": 0, "errors_101_odd": 0}
    received = PATTERN.copy()
    received[42] ^= 1
    assert frontend_pattern.case_errors(PATTERN, received, 6)["errors_101_even"] == 1


def test_frontend_too_few_cases_fails():
    with pytest.raises(frontend_pattern.WaveformError):
        frontend_pattern.case_errors(PATTERN[:30], PATTERN[:30], 6)


# Clock doublet
def doublet_case(high=800e-12, drop=None, extra=None):
    """Lobes after each transmit edge and a ck that follows them 300 ps later with a given high time."""
    time = np.arange(0, 20e-9, 2e-12)
    rises = 2e-9 + 1.6e-9 * np.arange(10)
    falls = rises + UI
    lobe = np.zeros_like(time)
    for edge in rises:
        lobe += 0.1 * np.exp(-((time - edge - 150e-12) / 50e-12) ** 2)
    for edge in falls:
        lobe -= 0.1 * np.exp(-((time - edge - 150e-12) / 50e-12) ** 2)
    edges = np.sort(np.concatenate([rises + 300e-12, rises + 300e-12 + high]))
    if drop is not None:
        edges = np.delete(edges, [drop, drop + 1])
    if extra is not None:
        edges = np.sort(np.concatenate([edges, [extra, extra + 100e-12]]))
    ck = square(time, edges, 0, edge=30e-12)
    return time, lobe, ck, rises, falls


def test_doublet_duty_error_is_half_the_high_low_difference():
    time, lobe, ck, rises, falls = doublet_case(high=850e-12)
    missed, delays, duty = clock_doublet.follow(time, lobe, ck, rises, falls, 0.6)
    assert missed == 0
    assert duty * 1e12 == pytest.approx(50, abs=2)
    assert np.median(delays) * 1e12 == pytest.approx(325, abs=30)


def test_doublet_missing_and_extra_edges_are_counted():
    time, lobe, ck, rises, falls = doublet_case(drop=6)
    assert clock_doublet.follow(time, lobe, ck, rises, falls, 0.6)[0] == 2
    time, lobe, ck, rises, falls = doublet_case(extra=2e-9 + 1.6e-9 * 4 + 1.3e-9)
    assert clock_doublet.follow(time, lobe, ck, rises, falls, 0.6)[0] == 2


def test_doublet_inverted_lobe_fails():
    time, lobe, ck, rises, falls = doublet_case()
    with pytest.raises(clock_doublet.DoubletError):
        clock_doublet.follow(time, -lobe, ck, rises, falls, 0.6)


def test_doublet_missing_column_fails():
    with pytest.raises(clock_doublet.DoubletError):
        clock_doublet.measure({"time": np.arange(10.0), "v(clk)": np.zeros(10)})


# Strobe delay
def strobe_table(steps):
    delay = 800e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    codes = np.arange(64)
    in_rise = np.full(64, 1.7e-9)
    in_fall = in_rise + 800e-12
    return np.column_stack([codes, in_rise, in_rise + delay, in_fall, in_fall + delay + 2e-12, np.full(64, 1e-13)])


def test_strobe_even_steps():
    figures = strobe_delay.reduce(strobe_table(np.full(63, 20e-12)))[0]
    assert figures["strobe_step_ps"] == pytest.approx(20)
    assert figures["strobe_range_ps"] == pytest.approx(63 * 20)
    assert figures["strobe_decreasing_steps"] == 0
    assert figures["strobe_duty_error_ps"] == pytest.approx(2)


def test_strobe_decreasing_step_is_counted_on_both_edges():
    steps = np.full(63, 20e-12)
    steps[30] = -5e-12
    figures = strobe_delay.reduce(strobe_table(steps))[0]
    assert figures["strobe_decreasing_steps"] == 2
    assert figures["strobe_min_step_ps"] == pytest.approx(-5)


def test_strobe_failed_measure_and_short_table_fail(tmp_path):
    table = strobe_table(np.full(63, 20e-12))
    table[10, 2] = -1
    with pytest.raises(strobe_delay.StrobeError):
        strobe_delay.reduce(table)
    path = tmp_path / "delays.txt"
    np.savetxt(path, table[:40], header="code in_rise out_rise in_fall out_fall energy", comments="")
    with pytest.raises(strobe_delay.StrobeError):
        strobe_delay.read_table(str(path))


# Receive clocking
def test_swept_margin_known_offsets():
    assert rx_clocking.swept_margin([700e-12]) * 1e12 == pytest.approx(150)
    assert rx_clocking.swept_margin([100e-12]) * 1e12 == pytest.approx(50)
    assert rx_clocking.swept_margin([700e-12, 300e-12]) == 0


def test_data_windows_add_the_data_delay_to_the_nrz_span():
    strobes = UI * np.arange(6)
    edges = strobes[1:4] + 780e-12
    delays = np.array([100e-12, 120e-12])
    setup, hold = rx_clocking.data_windows(edges, strobes, delays)
    # the last change ends at 550 + 120 ps, the next starts at 800 + 150 + 100 ps
    assert setup * 1e12 == pytest.approx(110)
    assert hold * 1e12 == pytest.approx(270)


def test_data_windows_take_the_worst_edge_in_either_order():
    strobes = UI * np.arange(6)
    delays = np.array([100e-12])
    early = strobes[2] + 700e-12
    late = strobes[3] + 790e-12
    for edges in ([early, late], [late, early]):
        setup, hold = rx_clocking.data_windows(np.array(edges), strobes, delays)
        assert setup * 1e12 == pytest.approx(50)
        assert hold * 1e12 == pytest.approx(260)


def test_data_windows_go_negative_inside_the_span():
    strobes = UI * np.arange(6)
    setup, hold = rx_clocking.data_windows(strobes[2:3] + 400e-12, strobes, np.array([50e-12]))
    assert setup < 0 and hold < 0


def test_data_delays_follow_each_nrz_change_and_fail_without_one():
    nrz = np.array([1e-9, 2e-9, 3e-9])
    delays = rx_clocking.data_delays(nrz, nrz + np.array([100e-12, 160e-12, 120e-12]))
    assert np.allclose(delays * 1e12, [100, 160, 120])
    with pytest.raises(ValueError):
        rx_clocking.data_delays(nrz, nrz[:2] + 100e-12)


# Sampler setup and hold
def flip_flop_waves(setup, hold, rise=50e-12, fall=90e-12, step=4e-12):
    """A flip-flop clocked every 3.2 ns whose data changes once a cycle, sliding step later against the edge each
    cycle. Inside its aperture from setup before the edge to hold after it, it takes the wrong value."""
    time = np.arange(0, 540e-9, 1e-12)
    edges = 22e-9 + 3.2e-9 * np.arange(160)
    leads = 322e-12 - step * np.arange(160)
    changes = edges - leads
    data = np.zeros_like(time)
    for index, change in enumerate(changes):
        data[time >= change] = float((index + 1) % 2)
    output = np.zeros_like(time)
    level = None
    for index, (edge, lead) in enumerate(zip(edges, leads)):
        new = (index + 1) % 2
        right = new if lead > 0 else 1 - new
        taken = right if (lead >= setup or lead <= -hold) else 1 - right
        if level is None:
            output[:] = 1 - taken
            level = 1 - taken
        if taken != level:
            output[time >= edge + (rise if taken else fall)] = taken
            level = taken
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 1.6e-9)] = 1.0
    return time, clock, data, output


def test_sampler_window_finds_setup_and_hold():
    time, clock, data, output = flip_flop_waves(100e-12, 20e-12)
    leads, correct, levels, delays = sampler_window.cycle_results(time, clock, data, output, 1.0)
    setup, hold, nominal = sampler_window.window(leads, correct, levels, delays)
    assert setup * 1e12 == pytest.approx(100, abs=4.5)
    assert hold * 1e12 == pytest.approx(20, abs=4.5)
    assert nominal * 1e12 == pytest.approx(90, abs=2)


def test_sampler_window_fails_when_nothing_fails():
    time, clock, data, output = flip_flop_waves(-1.0, -1.0)
    leads, correct, levels, delays = sampler_window.cycle_results(time, clock, data, output, 1.0)
    with pytest.raises(sampler_window.WaveformError):
        sampler_window.window(leads, correct, levels, delays)


def test_strobe_duty_error_from_alternating_spacing():
    strobes = np.cumsum(np.tile([790e-12, 810e-12], 10))
    assert rx_clocking.strobe_duty_error(strobes) * 1e12 == pytest.approx(10)


def test_align_errors_finds_offset_and_flips():
    sent = np.random.default_rng(3).integers(0, 2, 200)
    received = sent[3:160].copy()
    received[[10, 50]] ^= 1
    errors, offset, count = rx_clocking.align_errors(sent, received)
    assert (errors, offset) == (2, 3)


# Every script on a missing or garbled run folder
SCRIPTS = ["serialiser_boundary", "pulse_ontime", "tx_pulse", "frontend_pattern", "clock_doublet",
           "strobe_delay", "rx_clocking", "sampler_window"]


@pytest.mark.parametrize("name", SCRIPTS)
@pytest.mark.parametrize("content", [None, "time v(x)\nnot numbers here\n"])
def test_script_fails_without_its_waveform(tmp_path, name, content):
    if content is not None:
        for file in ("waves.txt", "delays.txt"):
            (tmp_path / file).write_text(content)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(BENCHES, f"{name}.py")], capture_output=True, text=True,
                         env=environment, cwd=ROOT)
    assert run.returncode != 0
    assert " = " not in run.stdout
