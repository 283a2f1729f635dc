"""Tests of the lane bench's bit sampling, solver report and pattern cover"""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("lane", os.path.join(ROOT, "benches", "lane.py"))
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

STEP = 1e-12
UI = lane.UI


def square(time, period, delay, level=1.2, edge=40e-12):
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1) * np.clip((period / 2 - phase) / edge + 1, 0, 1)
    return level * np.where(time < delay, 0.0, high)


# Bits at ck_nibble
def nibble_waves(bits, delay=2e-9, ground=0.0):
    """Deserialiser outputs on a receiving die whose ground stands at ground against the bench reference."""
    count = len(bits) // 4
    time = np.arange(0, delay + (count - 1) * 4 * UI + 1e-9, 5 * STEP)
    waves = {"time": time, "v(vss_rx)": np.full(time.shape, ground),
             "v(ck_nibble)": ground + square(time, 4 * UI, delay)}
    # q changes 1.6 ns after each ck_nibble rising edge, as the deserialiser's retiming does
    index = np.clip(np.floor((time - delay - 1.6e-9) / (4 * UI)).astype(int) + 1, 0, count - 1)
    for lane_bit in range(4):
        stream = np.array(bits[lane_bit::4][:count])
        waves[f"v(q{lane_bit})"] = ground + 1.2 * stream[index]
    return waves


def test_received_bits_come_in_q0_to_q3_order():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 4 * 40).tolist()
    waves = nibble_waves(bits)
    received, edges = lane.received_bits(waves, 1.2)
    first = int(np.round((edges[0] - 2e-9) / (4 * UI)))
    expected = np.array(bits[4 * first:4 * first + received.size])
    assert received.size == 4 * edges.size
    assert np.array_equal(received, expected)


def test_received_bits_are_read_against_the_receiving_die_ground():
    print("bits read on a receiving die 0.2 V above the bench reference")
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 4 * 30).tolist()
    level, _ = lane.received_bits(nibble_waves(bits), 1.2)
    moved, _ = lane.received_bits(nibble_waves(bits, ground=0.2), 1.2)
    assert np.array_equal(level, moved)
    # 0.5 V of ground would read every low bit high if the ground were left out
    waves = nibble_waves(bits, ground=0.5)
    del waves["v(vss_rx)"]
    with pytest.raises(lane.LaneError, match="vss_rx"):
        lane.received_bits(waves, 1.2)


def test_dead_receive_clock_fails():
    waves = nibble_waves([0, 1, 1, 0] * 40)
    waves["v(ck_nibble)"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError):
        lane.received_bits(waves, 1.2)


# Solver cost report
RUSAGE = """Total analysis time (seconds) = 70.1
Transient analysis time = 60.0
Transient load time = 48.0
Transient iterations = 2400
Transient timepoints = 600
Accepted timepoints = 590
Rejected timepoints = 10
"""


def test_solver_cost_reads_rusage(tmp_path):
    path = tmp_path / "lane.log"
    path.write_text("circuit: echocoil lane\n" + RUSAGE)
    cost = lane.solver_cost(str(path))
    assert cost["points"] == 600
    assert cost["rejected"] == 10
    assert cost["iterations"] / cost["points"] == pytest.approx(4.0)
    assert cost["load_share"] == pytest.approx(0.8)


@pytest.mark.parametrize("text", ["", RUSAGE.replace("Rejected timepoints = 10\n", ""),
                                  RUSAGE.replace("= 48.0", "= forty"), RUSAGE.replace("= 48.0", "= 99.0")])
def test_solver_cost_fails_on_a_missing_or_garbled_report(tmp_path, text):
    path = tmp_path / "lane.log"
    path.write_text(text)
    with pytest.raises(lane.LaneError):
        lane.solver_cost(str(path))


def test_solver_cost_fails_on_a_missing_log(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.solver_cost(str(tmp_path / "absent.log"))


# PRBS7 pattern cover
@pytest.mark.parametrize("segments", [lane.SEGMENTS, 2, 3])
def test_the_segments_cover_every_prbs7_pattern(segments):
    windows = []
    per_segment = int(np.ceil(lane.BITS / segments))
    for segment in range(segments):
        shift = lane.SEGMENT_SHIFT * segment
        sent = lane.prbs7(30 + per_segment + shift, lane.VICTIM_SEED)[shift:]
        windows.append(sent[30:30 + per_segment])
    assert segments * len(windows[0]) >= lane.BITS
    assert lane.patterns_covered(windows) == 127


def test_one_period_misses_the_patterns_that_wrap():
    # 127 bits hold 121 whole seven-bit words; the other six need the wrap, and 64 bits hold 58.
    sequence = lane.prbs7(300, lane.VICTIM_SEED)
    assert lane.patterns_covered([sequence[:127]]) == 121
    assert lane.patterns_covered([sequence[:64]]) == 58
    assert lane.patterns_covered([sequence[:64], sequence[:64]]) == 58
    assert lane.patterns_covered([]) == 0


# Breakpoint-free sources
def test_nrz_points_change_only_at_transitions():
    points = np.array(lane.nrz_points([0, 1, 1, 0], 1e-9, 0.8e-9, 1.2, edge=60e-12))
    expected = [(0.0, 0.0), (1.8e-9, 0.0), (1.86e-9, 1.2), (3.4e-9, 1.2), (3.46e-9, 0.0)]
    assert points == pytest.approx(np.array(expected))


def test_stimulus_follows_every_corner():
    text = lane.stimulus("data", "node", [(0.0, 0.0), (1e-9, 0.0), (1.06e-9, 1.2)])
    assert text.startswith("bdata node 0 v = pwl(time, ")
    values = [float(item) for item in text.split("pwl(time, ")[1].rstrip(")").replace("+", "").split(",")]
    assert values == pytest.approx([0.0, 0.0, 1e-9, 0.0, 1.06e-9, 1.2])


def test_stimulus_fails_on_corners_out_of_order():
    with pytest.raises(lane.LaneError):
        lane.stimulus("data", "node", [(0.0, 0.0), (2e-9, 1.2), (1e-9, 0.0)])
    with pytest.raises(lane.LaneError):
        lane.stimulus("data", "node", [])


# Aggressor coils
def test_kept_corners_stay_within_tolerance():
    time = np.arange(0, 20e-9, 5e-12)
    value = 0.6 * np.sin(2 * np.pi * time / 1.6e-9) * (time > 5e-9)
    kept = lane.kept_corners(time, value, 2e-3)
    assert kept[0] == 0 and kept[-1] == time.size - 1 and np.all(np.diff(kept) > 0)
    assert np.max(np.abs(np.interp(time, time[kept], value[kept]) - value)) <= 2e-3 + 1e-12
    # The flat first 5 ns needs no corner of its own
    assert np.count_nonzero(time[kept] < 5e-9) <= 2
    assert kept.size < time.size / 3


def test_kept_corners_fails_on_samples_out_of_order():
    with pytest.raises(lane.LaneError):
        lane.kept_corners([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0], 1e-3)


def test_nrz_edges_sit_at_mid_edge_of_the_drawn_stream():
    bits = [0, 1, 1, 0, 1]
    launches, directions = lane.nrz_edges(lane.nrz_points(bits, 1e-9, UI, 1.2, edge=60e-12), 0.6)
    assert launches == pytest.approx([1e-9 + UI + 30e-12, 1e-9 + 3 * UI + 30e-12, 1e-9 + 4 * UI + 30e-12])
    assert directions.tolist() == [1, -1, 1]
    points = np.array(lane.nrz_points(bits, 1e-9, UI, 1.2, edge=60e-12))
    time = np.arange(0, 5e-9, STEP)
    found, _ = lane.input_edges(time, np.interp(time, points[:, 0], points[:, 1]), 0.6)
    assert found == pytest.approx(launches, abs=2 * STEP)


IDLE_OHMS = 12.0
DRIVE_OHMS = 30.0


def pulse_run(settle_fall=True, ground=0.0):
    """A pulse run with one rise at 1.5 ns and one fall at 5.5 ns on a die whose ground stands at ground.

    up drives tx_p high for 350 ps after the rise and dn drives tx_n after the fall. The coil current ramps to
    10 mA while a side drives and then decays with a 150 ps time constant through the idle low sides of
    IDLE_OHMS, so each idle terminal is at -IDLE_OHMS times the current into the coil there, except for a
    release step on tx_n that the fit must leave out.
    """
    time = np.arange(0, 9.5e-9, 2e-12)
    din = 1.2 * np.clip((time - 1.47e-9) / 60e-12, 0, 1) * np.clip((5.53e-9 - time) / 60e-12, 0, 1)
    up = 1.2 * ((time >= 1.55e-9) & (time < 1.9e-9))
    dn = 1.2 * ((time >= 5.55e-9) & (time < 5.9e-9))

    def pulse(at):
        rising = 0.01 * np.clip((time - at - 0.05e-9) / 0.35e-9, 0, 1)
        decay = 0.01 * np.exp(-np.clip(time - at - 0.4e-9, 0, None) / 150e-12)
        return np.where(time < at + 0.4e-9, rising, decay)

    current = pulse(1.5e-9) - pulse(5.5e-9)
    driving_p, driving_n = up > 0.6, dn > 0.6
    tx_p = np.where(driving_p, 1.0 - DRIVE_OHMS * current, -IDLE_OHMS * current)
    tx_n = np.where(driving_n, 1.0 + DRIVE_OHMS * current, IDLE_OHMS * current)
    # The side that sank the current stands 0.5 V up for 200 ps after the release, as the bridge's does.
    tx_n = tx_n + 0.5 * ((time >= 1.9e-9) & (time < 2.1e-9))
    tail = 0.0 if settle_fall else 0.05 * (time > 1.5e-9)
    return {"time": time, "v(vss)": np.full(time.shape, ground), "v(din)": ground + din, "v(up)": ground + up,
            "v(dn)": ground + dn, "v(tx_p)": ground + 0.01 + tx_p + tail, "v(tx_n)": ground + 0.01 + tx_n,
            "i(vcoil)": current, "i(vcoil_n)": -current}


def test_bridge_output_resistance_is_fitted_where_the_low_sides_hold():
    print("idle bridge resistance from a pulse run with known low sides")
    for ground in (0.0, 0.15):
        waves = pulse_run(ground=ground)
        waves["v(tx_p)"] -= 0.01
        waves["v(tx_n)"] -= 0.01
        assert lane.bridge_output_resistance(waves, 1.2) == pytest.approx(IDLE_OHMS, rel=0.01)


def test_bridge_output_resistance_fails_without_a_trace_or_a_tail():
    waves = pulse_run()
    del waves["i(vcoil_n)"]
    with pytest.raises(lane.LaneError, match="vcoil_n"):
        lane.bridge_output_resistance(waves, 1.2)
    waves = pulse_run()
    del waves["v(up)"]
    with pytest.raises(lane.LaneError, match="up"):
        lane.bridge_output_resistance(waves, 1.2)
    # A bridge that never goes idle leaves nothing to fit
    waves = pulse_run()
    waves["v(up)"] = np.full(waves["time"].shape, 1.2)
    with pytest.raises(lane.LaneError, match="idle samples"):
        lane.bridge_output_resistance(waves, 1.2)


def test_terminal_records_start_each_edge_from_the_idle_level():
    axis, idle, records = lane.terminal_records(pulse_run(), 1.2, IDLE_OHMS)
    assert idle["tx_p"] == pytest.approx(0.01) and idle["tx_n"] == pytest.approx(0.01)
    peak = np.argmax(records["tx_p"]["rise"])
    assert axis[peak] == pytest.approx(0.05e-9, abs=5e-12)
    assert records["tx_p"]["rise"].max() == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(records["tx_p"]["fall"])) < 1e-6
    assert records["tx_n"]["fall"].max() == pytest.approx(1.0, abs=1e-3)
    assert records["tx_p"]["rise"][-1] == 0.0


def test_terminal_records_hold_the_open_circuit_voltage():
    print("open-circuit records: terminal voltage plus R times the current into the coil")
    waves = pulse_run(ground=0.1)
    axis, idle, records = lane.terminal_records(waves, 1.2, IDLE_OHMS)
    # Behind the idle resistance the idle tail is the die's ground, and the drive is 1 V behind the
    # extra DRIVE_OHMS - IDLE_OHMS.
    tail = (axis > 0.5e-9) & (axis < 1.5e-9)
    assert np.max(np.abs(records["tx_p"]["rise"][tail])) < 1e-6
    rise = 1.5e-9
    at = np.argmin(np.abs(axis - 0.3e-9))
    current = np.interp(rise + axis[at], waves["time"], waves["i(vcoil)"])
    assert current > 5e-3
    assert records["tx_p"]["rise"][at] == pytest.approx(1.0 - (DRIVE_OHMS - IDLE_OHMS) * current, abs=1e-4)
    # A resistance of the wrong sign or none at all leaves the tail standing
    _, _, wrong = lane.terminal_records(waves, 1.2, -IDLE_OHMS)
    assert np.max(np.abs(wrong["tx_p"]["rise"][tail])) > 1e-2
    _, _, bare = lane.terminal_records(waves, 1.2, 0.0)
    assert np.max(np.abs(bare["tx_p"]["rise"][tail])) > 1e-2


def test_terminal_records_fail_on_an_unsettled_rise_or_a_missing_trace():
    with pytest.raises(lane.LaneError, match="not settled"):
        lane.terminal_records(pulse_run(settle_fall=False), 1.2, 0.0)
    for name in ("v(tx_n)", "v(vss)", "i(vcoil)"):
        waves = pulse_run()
        del waves[name]
        with pytest.raises(lane.LaneError, match=name.replace("(", r"\(").replace(")", r"\)")):
            lane.terminal_records(waves, 1.2, 0.0)


def test_aggressor_drive_places_one_record_at_each_transition():
    records = lane.terminal_records(pulse_run(), 1.2, IDLE_OHMS)
    drive = lane.aggressor_drive(records, np.array([2e-9, 4e-9]), np.array([1, -1]), 8e-9)
    points = np.array(drive["tx_p"])
    time = np.arange(0, 8e-9, 1e-12)
    value = np.interp(time, points[:, 0], points[:, 1])
    assert value[np.argmin(np.abs(time - 2.05e-9))] == pytest.approx(1.01, abs=5e-3)
    assert value[np.argmin(np.abs(time - 4.05e-9))] == pytest.approx(0.01, abs=5e-3)
    assert np.array(drive["tx_n"])[:, 1].max() == pytest.approx(1.01, abs=5e-3)


# Supply droop and ground offset
def supply_waves(dips, ground=0.1):
    """A 1.2 V die supply over a ground at ground, with (time, depth) dips of 100 ps and one 40 mV overshoot."""
    time = np.arange(0, 40e-9, 5e-12)
    supply = np.full(time.shape, 1.2)
    for when, depth in dips:
        supply -= depth * np.clip(1 - np.abs(time - when) / 100e-12, 0, 1)
    supply += 0.04 * np.clip(1 - np.abs(time - 35e-9) / 100e-12, 0, 1)
    return {"time": time, "v(vdd_hbridge)": ground + supply, "v(vss)": np.full(time.shape, ground)}


def test_supply_droop_is_the_deepest_dip_inside_the_span():
    print("droop of a die supply with two dips, in either order")
    for dips in (((10e-9, 0.03), (20e-9, 0.012)), ((10e-9, 0.012), (20e-9, 0.03))):
        waves = supply_waves(dips)
        assert lane.supply_droop(waves, "vdd_hbridge", "vss", 1.2, 5e-9, 30e-9) == pytest.approx(0.03, abs=1e-6)
    # A dip outside the span counts for nothing, and an overshoot is no droop
    waves = supply_waves(((10e-9, 0.03), (20e-9, 0.012)))
    assert lane.supply_droop(waves, "vdd_hbridge", "vss", 1.2, 15e-9, 40e-9) == pytest.approx(0.012, abs=1e-6)
    # A die setting of 1.14 V reads the same trace as 60 mV above it
    assert lane.supply_droop(waves, "vdd_hbridge", "vss", 1.14, 15e-9, 40e-9) == pytest.approx(-0.048, abs=1e-6)


def test_supply_droop_fails_without_a_trace_or_samples():
    waves = supply_waves(())
    del waves["v(vss)"]
    with pytest.raises(lane.LaneError, match="vss"):
        lane.supply_droop(waves, "vdd_hbridge", "vss", 1.2, 5e-9, 30e-9)
    with pytest.raises(lane.LaneError, match="no samples"):
        lane.supply_droop(supply_waves(()), "vdd_hbridge", "vss", 1.2, 50e-9, 60e-9)


def comparator_input(time, bumps=()):
    difference = 0.05 * np.sin(2 * np.pi * time / 1.6e-9)
    for when, height in bumps:
        difference = difference + height * np.exp(-((time - when) / 50e-12) ** 2)
    return {"time": time, "v(rx_p)": 0.6 + difference / 2, "v(rx_n)": 0.6 - difference / 2}


def test_disturbance_is_the_largest_change_of_the_comparator_input():
    print("disturbance of the comparator input against its reference run")
    reference = comparator_input(np.arange(0, 30e-9, 3e-12))
    moved = comparator_input(np.arange(0, 30e-9, 2e-12), ((12e-9, 0.004), (20e-9, -0.007)))
    # A common-mode move of the whole input is no disturbance
    moved["v(rx_p)"] += 0.2
    moved["v(rx_n)"] += 0.2
    assert lane.disturbance(reference, moved, 5e-9, 25e-9) == pytest.approx(0.007, rel=0.02)
    assert lane.disturbance(moved, reference, 5e-9, 25e-9) == pytest.approx(0.007, rel=0.02)
    assert lane.disturbance(reference, moved, 5e-9, 15e-9) == pytest.approx(0.004, rel=0.02)


def test_disturbance_fails_on_a_missing_trace_or_a_short_run():
    reference = comparator_input(np.arange(0, 30e-9, 3e-12))
    moved = comparator_input(np.arange(0, 30e-9, 2e-12))
    del moved["v(rx_n)"]
    with pytest.raises(lane.LaneError, match="rx_n"):
        lane.disturbance(reference, moved, 5e-9, 25e-9)
    short = comparator_input(np.arange(0, 20e-9, 2e-12))
    with pytest.raises(lane.LaneError, match="does not span"):
        lane.disturbance(reference, short, 5e-9, 25e-9)


def test_ground_offset_sources():
    assert lane.ground_offset_source("none", 0.2) == "0"
    assert lane.ground_offset_source("dc", 0.2) == "0.2"
    fields = lane.ground_offset_source("step", 0.2)[len("pulse("):-1].split()
    assert [float(field) for field in fields] == pytest.approx([0, 0.2, 30e-9, 100e-12, 100e-12, 50e-9 - 100e-12,
                                                                100e-9])
    with pytest.raises(lane.LaneError):
        lane.ground_offset_source("ramp", 0.2)


# Deck
class Paths:
    channel = "coupled_coils.sp"
    frontend = "rx_frontend.sp"


def lane_deck(ground_offset="0"):
    records = lane.terminal_records(pulse_run(), 1.2, IDLE_OHMS)
    codes = {"strobe": 20, "threshold": 9, "trims": [16, 0, 3, 19], "width": 1, "tx_delay": lane.AGGRESSOR_DELAY,
             "aggressor_records": records, "aggressor_ohms": IDLE_OHMS, "sent": lane.prbs7(48, lane.VICTIM_SEED)}
    env = {"corner": "typical", "header": "header.spice", "vdd": 1.2, "vdd_rx": 1.2}
    return lane.deck_text(env, "cells.spice", codes, 40e-9, Paths, ground_offset).splitlines()


def test_the_dies_meet_only_at_the_bench_reference_through_their_packages():
    print("lane deck: each die through its own package")
    lines = [line.split() for line in lane_deck() if line and line[0] in "vbrx"]
    packages = {line[0]: line[1:5] for line in lines if line[-1] == "die_package"}
    assert packages == {"xpackage": ["board_vdd", "0", "vdd", "vss"],
                        "xpackage_rx": ["board_vdd_rx", "board_vss_rx", "vdd_rx", "vss_rx"]}
    assert ["xdecoupling", "vdd", "vss", "decoupling"] in lines
    assert ["xdecoupling_rx", "vdd_rx", "vss_rx", "decoupling"] in lines
    assert ["vreturn_rx", "board_vss_rx", "0", "0"] in lines
    # Node 0 is only the board's: supplies, return, bench clocks and the aggressor timing marks
    touching = sorted(line[0] for line in lines if "0" in line[1:3] or (line[0].startswith("x") and "0" in line))
    assert touching == sorted(["vtx", "xpackage", "vreturn_rx", "vphase_ck0", "vphase_ck90", "vphase_ck180",
                               "vphase_ck270", "vforward", "baggressor1", "baggressor2"])
    assert not any(line[0] == "vground_rx" for line in lines)


def test_the_nibble_and_the_aggressors_have_a_source_impedance():
    lines = [line.split() for line in lane_deck()]
    for bit in range(4):
        assert [f"xnibble{bit}", f"d{bit}", f"nibble{bit}", "vdd", "vss", "sg13g2_buf_2"] in lines
        source = next(line for line in lines if line and line[0] == f"bnibble{bit}")
        assert source[1:3] == [f"nibble{bit}", "vss"]
    for index in (1, 2):
        for side in ("p", "n"):
            source = next(line for line in lines if line and line[0] == f"bag{index}_tx_{side}")
            assert source[1:3] == [f"ag{index}_{side}_open", "vss"]
            assert [f"rag{index}_tx_{side}", f"ag{index}_{side}_open", f"ag{index}_{side}", "12"] in lines
    for name in ("phase_ck0", "forward"):
        assert [f"r{name}", f"{name}_source", f"{name}_board", "50"] in lines
        assert [f"xpad_{name}", f"{name}_board", f"{name}_pad", "vss", "signal_pad"] in lines


def test_the_ground_offset_sits_in_the_receiving_die_return():
    lines = [line.split() for line in lane_deck(lane.ground_offset_source("dc", 0.2))]
    assert ["vreturn_rx", "board_vss_rx", "0", "0.2"] in lines


def test_standin_needs_the_block_as_a_subcircuit_of_its_own(tmp_path):
    # The drawn front end arrives flat, so its comparator has no subcircuit to swap.
    source = tmp_path / "cells.spice"
    source.write_text(".subckt rx_frontend rxp rxn\nX0 a rxp b vss sg13_lv_nmos w=3u l=0.13u\n.ends rx_frontend\n"
                      ".subckt hbridge a b\n.ends hbridge\n")
    target = tmp_path / "lane_cells.spice"
    with pytest.raises(lane.LaneError, match="strongarm"):
        lane.netlist_with_standins(str(source), str(target), ["strongarm"])
    lane.netlist_with_standins(str(source), str(target), ["hbridge"])
    assert ".subckt hbridge" in target.read_text().lower()


# Samplers' setup and hold
def sampler_waves(leads, ground=0.1):
    """Data toggling every UI, each change leads[k] ahead of the sampling edge k, with the four sampler clocks
    taking the edges in turn; each clock crosses half its swing at its edge."""
    time = np.arange(0, 2e-9 + (len(leads) + 2) * UI, 2 * STEP)
    edges = 2e-9 + UI * np.arange(len(leads))
    data = np.zeros_like(time)
    for index, lead in enumerate(leads):
        data[time >= edges[index] - lead] = 1.2 * ((index + 1) % 2)
    waves = {"time": time, "v(vss_rx)": np.full(time.shape, ground), f"v({lane.SAMPLER_DATA})": ground + data}
    for phase, clock in enumerate(lane.SAMPLER_CLOCKS):
        waves[f"v({clock})"] = ground + square(time, 4 * UI, edges[phase] - 20e-12)
    return waves


def test_sampler_timing_finds_setup_hold_and_spread():
    leads = [300e-12] * 24
    leads[9] = 240e-12
    leads[14] = 330e-12
    setup, hold, spread = lane.sampler_timing(sampler_waves(leads), 1.2, 0, 30e-9)
    assert setup * 1e12 == pytest.approx(240, abs=3)
    # the next change after edge 14 comes 800 - 300 ps later, after edge 13 only 800 - 330 ps later
    assert hold * 1e12 == pytest.approx(470, abs=3)
    assert spread * 1e12 == pytest.approx(90, abs=3)


def test_sampler_timing_takes_the_worst_edge_in_either_order():
    leads = [300e-12] * 24
    for early, late in ((5, 17), (17, 5)):
        changed = list(leads)
        changed[early] = 150e-12
        changed[late] = 360e-12
        setup, hold, _ = lane.sampler_timing(sampler_waves(changed), 1.2, 0, 30e-9)
        assert setup * 1e12 == pytest.approx(150, abs=3)
        assert hold * 1e12 == pytest.approx(440, abs=3)


def test_sampler_timing_fails_without_its_nodes_or_edges():
    waves = sampler_waves([300e-12] * 24)
    del waves[f"v({lane.SAMPLER_DATA})"]
    with pytest.raises(lane.LaneError, match="data_n"):
        lane.sampler_timing(waves, 1.2, 0, 30e-9)
    with pytest.raises(lane.LaneError, match="sampling edges"):
        lane.sampler_timing(sampler_waves([300e-12] * 24), 1.2, 40e-9, 50e-9)
