"""Coupled-coil channel tests"""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import coils  # noqa: E402


@pytest.fixture(scope="module")
def values():
    print("computing the channel values")
    return coils.compute()


def filament(start, end):
    return (np.asarray(start, dtype=float), np.asarray(end, dtype=float), 1e-6)


def test_parallel_filaments_match_closed_form():
    length, distance = 100e-6, 10e-6
    ratio = length / distance
    expected = coils.MU0 * length / (2 * np.pi) * (
        np.log(ratio + np.sqrt(1 + ratio ** 2)) - np.sqrt(1 + ratio ** -2) + 1 / ratio)
    got = coils.segment_mutual(filament((0, 0, 0), (length, 0, 0)),
                               filament((0, distance, 0), (length, distance, 0)))
    assert got == pytest.approx(expected, rel=1e-9)


def test_reversed_and_crossed_filaments():
    first = filament((0, 0, 0), (100e-6, 0, 0))
    reversed_second = filament((100e-6, 10e-6, 0), (0, 10e-6, 0))
    crossed = filament((50e-6, -50e-6, 5e-6), (50e-6, 50e-6, 5e-6))
    forward = coils.segment_mutual(first, filament((0, 10e-6, 0), (100e-6, 10e-6, 0)))
    assert coils.segment_mutual(first, reversed_second) == pytest.approx(-forward)
    assert coils.segment_mutual(first, crossed) == 0.0


def test_bar_self_inductance_matches_grover():
    length, width, thickness = 200e-6, 5e-6, 3e-6
    gmd = 0.2235 * (width + thickness)
    bar = (np.zeros(3), np.array([length, 0, 0]), gmd)
    expected = coils.MU0 * length / (2 * np.pi) * (
        np.log(2 * length / (width + thickness)) + 0.5)
    assert coils.segment_mutual(bar, bar, self_term=True) == pytest.approx(expected, rel=0.01)


def test_inductance_and_space(values):
    assert values["inductance"] == pytest.approx(coils.TARGET_L, rel=1e-4)
    assert values["space"] >= coils.TM2_MIN_SPACE


def test_main_coupling_and_misalignment(values):
    assert values["coupling"][("tx", "rx")] == pytest.approx(coils.TARGET_K, abs=1e-5)
    assert values["coupling"][("ckt", "ckr")] == pytest.approx(coils.TARGET_K, abs=1e-5)
    drop = 1 - values["misaligned_30um_k"] / coils.TARGET_K
    assert 0.02 < drop < 0.06


def test_aggressor_coupling_falls_as_inverse_cube(values):
    space, height = values["space"], values["height"]
    near = coils.neumann_coupling(space, dx=900e-6, dz=height)
    far = coils.neumann_coupling(space, dx=1800e-6, dz=height)
    assert near < 0 and far < 0
    assert near / far == pytest.approx(8.0, rel=0.05)
    aggressor = abs(values["coupling"][("rx", "ag1")]) / coils.TARGET_K
    assert 0.015 < aggressor < 0.025


def test_clock_couples_no_more_than_an_aggressor_to_the_victim_pair(values):
    # At 600 um the clock pair couples to the victim about as an aggressor at 590 um does, each near 2%.
    for data in ("tx", "rx", "ag1", "ag2"):
        for clock in ("ckt", "ckr"):
            assert abs(values["coupling"][(data, clock)]) < 0.025 * coils.TARGET_K


def test_loss_and_resonance(values):
    assert values["q_winding"] == pytest.approx(coils.TARGET_Q, rel=1e-4)
    assert 15.0 < values["r_1ghz"] < 20.0
    assert 5.0 < values["series_r"] < 15.0
    assert values["srf_floating"] == pytest.approx(coils.TARGET_SRF, rel=1e-3)
    assert 2.0 < values["interdie_c"] * 1e15 < 20.0


def test_committed_netlist_is_current(values):
    committed = (ROOT / "channel" / "coupled_coils.sp").read_text()
    assert committed == coils.netlist(values)
    assert (".subckt coupled_coils tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n "
            "ckt_p ckt_n ckr_p ckr_n vss vss_rx") in committed.splitlines()


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and PDK_ROOT")
def test_pulse_check_passes(tmp_path):
    print("running channel/check_pulse.py")
    result = subprocess.run(
        [sys.executable, str(ROOT / "channel" / "check_pulse.py"),
         "--plot", str(tmp_path / "loss.png")],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "loss.png").stat().st_size < 100_000
