"""Tests of the lane bench's bit sampling and strobe placement"""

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


# Strobe placement
def doublet_waves(lobe_offset, strobe_offset, count=24):
    """Lobes of 80 mV lasting 300 ps while up or dn drives, each followed by a return lobe of 90 mV."""
    time = np.arange(0, count * UI + 4e-9, 2 * STEP)
    bits = np.array([0, 1] * (count // 2))
    dout = np.zeros_like(time)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    difference = np.zeros_like(time)
    for index in range(1, count):
        start = index * UI
        dout[time >= start] = 1.2 * bits[index]
        sign = 1 if bits[index] else -1
        drive = (time >= start + lobe_offset) & (time < start + lobe_offset + 300e-12)
        back = (time >= start + lobe_offset + 300e-12) & (time < start + lobe_offset + 500e-12)
        (up if bits[index] else down)[drive] = 1.2
        difference[drive] += sign * 0.08
        difference[back] -= sign * 0.09
    strobe = square(time, 2 * UI, strobe_offset)
    return {"time": time, "v(dout)": dout, "v(up)": up, "v(dn)": down, "v(rx_p)": 0.6 + difference / 2,
            "v(rx_n)": 0.6 - difference / 2, "v(ck_even)": strobe, "v(ck_odd)": 1.2 - strobe}


TABLE = np.array([0, 200e-12, 400e-12, 600e-12, 787.5e-12])


# The strobe edges cross half supply 20 ps after the square starts, the lobes are centred 150 ps in,
# and the comparators sample an aperture after their clock edge.
@pytest.mark.parametrize("lobe_offset", [100e-12, 300e-12])
def test_placement_finds_the_main_lobe_centre(lobe_offset):
    wanted = lobe_offset + 150e-12 - 20e-12 - lane.APERTURE
    waves = doublet_waves(lobe_offset, strobe_offset=0.0)
    code, peak, moved = lane.placement(waves, 1.2, 1.2, TABLE)
    assert moved == pytest.approx(wanted, abs=6e-12)
    assert code == int(round(wanted / 12.5e-12))
    assert peak == pytest.approx(0.08, rel=0.02)


def test_placement_ignores_a_larger_return_lobe():
    # The return lobe is larger than the main lobe and of the other sign, so a placement on the largest
    # lobe of either sign would land 250 ps late.
    waves = doublet_waves(100e-12, strobe_offset=0.0)
    _, peak, moved = lane.placement(waves, 1.2, 1.2, TABLE)
    assert moved == pytest.approx(100e-12 + 150e-12 - 20e-12 - lane.APERTURE, abs=6e-12)
    assert peak == pytest.approx(0.08, rel=0.02)


def test_placement_fails_on_a_silent_coil():
    waves = doublet_waves(100e-12, 0.0)
    waves["v(rx_p)"] = np.full_like(waves["time"], 0.6)
    waves["v(rx_n)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(lane.LaneError):
        lane.placement(waves, 1.2, 1.2, TABLE)


# Strobe table
def test_strobe_table_pairs_edges_by_count():
    time = np.arange(0, 14e-9, 2 * STEP)
    waves = {"time": time, "v(ck)": square(time, 2 * UI, 1e-9)}
    for code, delay in zip(lane.STROBE_PROBE_CODES, [0.9e-9, 1.3e-9, 1.7e-9, 2.1e-9, 2.45e-9]):
        waves[f"v(out{code})"] = square(time, 2 * UI, 1e-9 + delay)
    table = lane.strobe_table(waves, 1.2)
    assert table == pytest.approx([0, 0.4e-9, 0.8e-9, 1.2e-9, 1.55e-9], abs=2e-12)
    waves["v(out48)"] = square(time, 2 * UI, 1e-9 + 1.2e-9)
    with pytest.raises(lane.LaneError):
        lane.strobe_table(waves, 1.2)
