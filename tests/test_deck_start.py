"""Tests of the model decks' start sweep"""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("deck_start", os.path.join(ROOT, "benches", "deck_start.py"))
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

STOPPED_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
 Reference value :  0.00000e+00 Reference value :  1.56250e-16doAnalyses: TRAN:  Timestep too small; \
time = 1.58691e-16, timestep = 1.25e-23: trouble with node "xpackage.vdd_bond"
No. of Data Rows : 1255
"""
RAN_LOG = """Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1251
binary raw file "supply_nominal.raw"
"""
ENV = {"header": "/tmp/header.spice", "corner": "fast", "vdd": 1.26, "vdd_rx": 1.26}


def test_stopped_deck_names_its_time_and_node():
    state, detail = sweep.outcome(STOPPED_LOG, 0, True)
    assert state == "stopped"
    assert "1.59e-16 s" in detail
    assert "xpackage.vdd_bond" in detail


def test_stop_without_node_is_still_a_stop():
    state, detail = sweep.outcome("doAnalyses: TRAN:  Timestep too small\n", 1, False)
    assert (state, detail) == ("stopped", "timestep too small")


def test_clean_deck_ran():
    assert sweep.outcome(RAN_LOG, 0, True) == ("ran", "")


def test_deck_without_waveform_failed():
    assert sweep.outcome(RAN_LOG, 0, False) == ("failed", "no waveform written")


def test_error_line_or_exit_code_fails_a_deck():
    state, detail = sweep.outcome(RAN_LOG + "Error: no such vector v(ck)\n", 0, True)
    assert state == "failed" and "no such vector" in detail
    assert sweep.outcome(RAN_LOG, 1, True) == ("failed", "exit code 1")


def test_failed_measure_is_no_failure():
    assert sweep.outcome(RAN_LOG + "Error: measure  tdelay  :  failed\n", 0, True)[0] == "ran"


def test_full_plan_runs_every_code():
    jobs = sweep.plan(("slow", "fast"), (590, 450), 590, reduced=False)
    assert len(jobs) == 2 * 2 * (4 + 64)
    assert ("fast", 450, "clock_supply", 9) in jobs
    assert ("slow", 590, "pulse", 3) in jobs


def test_reduced_plan_keeps_every_fourth_code_off_the_lane_pitch():
    jobs = sweep.plan(("slow", "fast"), (590, 450), 590, reduced=True)
    codes = {pitch: sorted(code for corner, at, kind, code in jobs
                           if corner == "slow" and at == pitch and kind == "clock_supply") for pitch in (450, 590)}
    assert codes[590] == list(range(64))
    assert codes[450] == list(range(0, 64, 4))
    assert len([job for job in jobs if job[2] == "pulse"]) == 16


def test_estimate_counts_every_deck():
    jobs = sweep.plan(("slow",), (590,), 590, reduced=False)
    assert sweep.estimate(20.0, jobs) == 20.0 * 68


def test_deck_line_holds_every_field():
    line = sweep.deck_line(("fast", 450, "clock_supply", 9), "stopped", 3.04, "timestep too small")
    for part in ("fast", "450 um", "clock_supply", "code  9", "stopped", "3.0 CPU s", "timestep too small"):
        assert part in line
    assert "ran to its end" in sweep.deck_line(("slow", 590, "pulse", 0), "ran", 61.2)


def test_summary_lists_stops_and_fails():
    results = [(("slow", 590, "pulse", 0), "ran", 60.0, ""),
               (("fast", 450, "clock_supply", 9), "stopped", 3.0, "timestep too small")]
    lines, clean = sweep.summary(results, reduced=True, out="build/deck_start")
    assert not clean
    assert lines[0].startswith("2 decks, 1 ran to their end, 1 did not, 1.1 CPU minutes")
    assert any("reduced sweep" in line for line in lines)
    assert "fast 450 um clock_supply code 9" in lines[-1]


def test_summary_of_a_clean_sweep():
    lines, clean = sweep.summary([(("slow", 590, "pulse", 0), "ran", 60.0, "")], reduced=False, out="x")
    assert clean
    assert not any("reduced" in line for line in lines)


def test_decks_take_the_pitch_channel(tmp_path):
    channel = str(tmp_path / "coupled_coils_450um.sp")
    channels = {450: channel}
    netlist = str(tmp_path / "cells.spice")
    environments = {"fast": dict(ENV, netlist=netlist)}
    clock = sweep.deck_text(("fast", 450, "clock_supply", 9), environments, channels)
    pulse = sweep.deck_text(("fast", 450, "pulse", 2), environments, channels)
    for text in (clock, pulse):
        assert f".include {channel}" in text
        assert sweep.decks.CHANNEL not in text
        assert "optran 0 0 0 50p 48n 0" in text
        assert "tran 1.000e-11 " in text
    assert "strobe code 9" in clock
    assert "write pulse2.raw" in pulse
    assert sweep.expected_raws("pulse", 2) == ["pulse2.raw"]
