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
def nibble_waves(bits, delay=2e-9):
    count = len(bits) // 4
    time = np.arange(0, delay + (count - 1) * 4 * UI + 1e-9, 5 * STEP)
    waves = {"time": time, "v(ck_nibble)": square(time, 4 * UI, delay)}
    # q changes 1.6 ns after each ck_nibble rising edge, as the deserialiser's retiming does
    index = np.clip(np.floor((time - delay - 1.6e-9) / (4 * UI)).astype(int) + 1, 0, count - 1)
    for lane_bit in range(4):
        stream = np.array(bits[lane_bit::4][:count])
        waves[f"v(q{lane_bit})"] = 1.2 * stream[index]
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


def pulse_run(settle_fall=True):
    """A pulse run with one rise at 1.5 ns and one fall at 5.5 ns, and a terminal pulse after each."""
    time = np.arange(0, 9.5e-9, 2e-12)
    din = 1.2 * np.clip((time - 1.47e-9) / 60e-12, 0, 1) * np.clip((5.53e-9 - time) / 60e-12, 0, 1)
    pulse = lambda at: np.exp(-((time - at - 0.3e-9) / 0.1e-9) ** 2)  # noqa: E731
    tail = 0.0 if settle_fall else 0.05 * (time > 1.5e-9)
    return {"time": time, "v(din)": din, "v(tx_p)": 0.01 + pulse(1.5e-9) + tail, "v(tx_n)": 0.01 + pulse(5.5e-9)}


def test_terminal_records_start_each_edge_from_the_idle_level():
    axis, idle, records = lane.terminal_records(pulse_run(), 1.2)
    assert idle["tx_p"] == pytest.approx(0.01) and idle["tx_n"] == pytest.approx(0.01)
    peak = np.argmax(records["tx_p"]["rise"])
    assert axis[peak] == pytest.approx(0.3e-9, abs=5e-12)
    assert records["tx_p"]["rise"].max() == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(records["tx_p"]["fall"])) < 1e-6
    assert records["tx_n"]["fall"].max() == pytest.approx(1.0, abs=1e-3)
    assert records["tx_p"]["rise"][-1] == 0.0


def test_terminal_records_fail_on_an_unsettled_rise_or_a_missing_trace():
    with pytest.raises(lane.LaneError, match="not settled"):
        lane.terminal_records(pulse_run(settle_fall=False), 1.2)
    waves = pulse_run()
    del waves["v(tx_n)"]
    with pytest.raises(lane.LaneError, match="tx_n"):
        lane.terminal_records(waves, 1.2)


def test_aggressor_drive_places_one_record_at_each_transition():
    records = lane.terminal_records(pulse_run(), 1.2)
    drive = lane.aggressor_drive(records, np.array([2e-9, 4e-9]), np.array([1, -1]), 8e-9)
    points = np.array(drive["tx_p"])
    time = np.arange(0, 8e-9, 1e-12)
    value = np.interp(time, points[:, 0], points[:, 1])
    assert value[np.argmin(np.abs(time - 2.3e-9))] == pytest.approx(1.01, abs=5e-3)
    assert value[np.argmin(np.abs(time - 4.3e-9))] == pytest.approx(0.01, abs=5e-3)
    assert np.array(drive["tx_n"])[:, 1].max() == pytest.approx(1.01, abs=5e-3)
