"""Tests of the lane's bit comparison, energy and raw-file reading"""

import numpy as np
import pytest

from model.measure import MeasurementError, charge, count_errors, energy_per_bit_pj, find_offset
from model.prbs import prbs7, self_check_errors
from model.spiceraw import read_raw


# PRBS7 source
def test_prbs7_has_period_127_and_64_ones():
    bits = prbs7(381, seed=0x5A)
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    assert self_check_errors(bits) == 0


def test_prbs7_seeds_give_shifted_streams():
    first = prbs7(254, seed=0x7F)
    second = prbs7(254, seed=0x11)
    assert not np.array_equal(first[:127], second[:127])
    doubled = np.concatenate((first[:127], first[:127]))
    assert any(np.array_equal(doubled[shift:shift + 127], second[:127]) for shift in range(127))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_self_check_counts_a_planted_error_three_times():
    bits = prbs7(200)
    bits[100] ^= 1
    assert self_check_errors(bits) == 3


# Offset search and error count
def planted(offset, flips, length=254):
    sent = prbs7(600, seed=0x3C)
    received = sent[offset:offset + length].copy()
    for index in flips:
        received[index] ^= 1
    return sent, received


def test_offset_and_planted_errors_are_found():
    sent, received = planted(37, [5, 80, 81, 200, 253])
    offset = find_offset(sent, received, 0, 120, 64)
    assert offset == 37
    assert count_errors(sent, received, offset, 254) == 5


def test_errors_in_the_search_span_still_give_the_offset():
    sent, received = planted(90, [1, 2, 3, 10])
    assert find_offset(sent, received, 0, 200, 64) == 90


@pytest.mark.parametrize("true_offset", [12, 113])
def test_best_offset_wins_from_either_side(true_offset):
    # A second offset with one more error sits before or after the true one.
    sent = prbs7(400, seed=0x21)
    received = sent[true_offset:true_offset + 100].copy()
    received[50] ^= 1
    other = 113 if true_offset == 12 else 12
    sent = sent.copy()
    sent[other:other + 100] = received
    sent[other + 10] ^= 1
    sent[other + 20] ^= 1
    assert find_offset(sent, received, 0, 200, 100) == true_offset


def test_dead_link_is_not_error_free():
    sent = prbs7(600, seed=0x44)
    for level in (0, 1):
        received = np.full(254, level, dtype=np.uint8)
        offset = find_offset(sent, received, 0, 200, 64)
        errors = count_errors(sent, received, offset, 254)
        assert errors > 90


def test_missing_or_garbled_streams_fail():
    sent = prbs7(300)
    with pytest.raises(MeasurementError):
        find_offset(sent, [], 0, 10, 8)
    with pytest.raises(MeasurementError):
        find_offset(sent, sent[:4], 0, 10, 8)
    with pytest.raises(MeasurementError):
        count_errors(sent, np.array([0, 1, 2, 1]), 0, 4)
    with pytest.raises(MeasurementError):
        count_errors(sent, sent[:100], 0, 254)
    with pytest.raises(MeasurementError):
        count_errors(sent, sent[:100], 250, 100)


# Supply charge and energy
def rectangle(level, start, stop, total=10e-9, step=1e-12):
    time = np.arange(0.0, total + step / 2, step)
    current = np.where((time >= start) & (time < stop), level, 0.0)
    return time, current


def test_charge_of_a_known_pulse():
    time, current = rectangle(2e-3, 2e-9, 3e-9)
    assert charge(time, current, 0.0, 10e-9) == pytest.approx(2e-12, rel=2e-3)
    assert charge(time, current, 2.5e-9, 10e-9) == pytest.approx(1e-12, rel=2e-3)


def test_charge_keeps_the_sign():
    time, current = rectangle(-1e-3, 1e-9, 2e-9)
    assert charge(time, current, 0.0, 5e-9) == pytest.approx(-1e-12, rel=2e-3)


def test_charge_on_uneven_points():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    current = np.array([0.0, 2e-3, 2e-3, 0.0])
    expected = 0.5 * 2e-3 * 1e-9 + 2e-3 * 0.5e-9 + 0.5 * 2e-3 * 2.5e-9
    assert charge(time, current, 0.0, 4e-9) == pytest.approx(expected, rel=1e-12)


def test_energy_per_bit():
    assert energy_per_bit_pj(1.2, [1e-12, 1e-12], 4) == pytest.approx(0.6)
    with pytest.raises(MeasurementError):
        energy_per_bit_pj(1.2, [1e-12], 0)


def test_bad_current_traces_fail():
    time, current = rectangle(1e-3, 1e-9, 2e-9)
    with pytest.raises(MeasurementError):
        charge(time, current, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        charge(time[::-1], current, 0.0, 5e-9)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        charge(time, broken, 0.0, 5e-9)
    with pytest.raises(MeasurementError):
        charge(time, current[:-1], 0.0, 5e-9)


# Raw files
def write_raw(path, names, rows, points=None, cut=0):
    rows = np.asarray(rows, dtype="<f8")
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else rows.shape[0]}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = rows.tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(body[:len(body) - cut])


def test_raw_file_reads_back(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(a)", "i(vs)"], [[0, 1, -1], [1e-9, 2, -2], [2e-9, 3, -3]])
    data = read_raw(path)
    assert list(data) == ["time", "v(a)", "i(vs)"]
    assert np.array_equal(data["i(vs)"], [-1, -2, -3])


def test_cut_or_garbled_raw_files_fail(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], cut=4)
    with pytest.raises(MeasurementError):
        read_raw(path)
    path = tmp_path / "count.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], points=5)
    with pytest.raises(MeasurementError):
        read_raw(path)
    path = tmp_path / "empty.raw"
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(MeasurementError):
        read_raw(path)
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "missing.raw")
