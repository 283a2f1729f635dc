"""Flow bench parsers and constraint gathering"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow as bench  # noqa: E402
import lane_flow  # noqa: E402

SLOW = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef
report clock clk_word 6.4
report clock clk_nibble_tx 3.2
report clock ring 2.5
report objects get_cells *ring_synchronizer.first* 16
report setup_slack -0.1234
report hold_slack 0.0510
report setup_tns -1.5
report hold_tns 0.0
report max_slew_violations 0
report max_capacitance_violations 0
report max_fanout_violations 1
report antenna_nets 2
report cells 7100
report core_area 290000.5
report utilisation 41.2
"""


def fast_from(text, **changes):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "report" and fields[1] in changes:
            line = f"report {fields[1]} {changes[fields[1]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_negative_slack_stays_negative():
    figures = bench.parse_corner_report(SLOW, "slow")
    assert figures["setup_slack"] == pytest.approx(-0.1234)
    assert figures["hold_slack"] == pytest.approx(0.051)
    assert figures["clocks"] == {"clk_word": 6.4, "clk_nibble_tx": 3.2, "ring": 2.5}


def test_worst_corner_wins():
    corners = {
        "slow": bench.parse_corner_report(SLOW, "slow"),
        "fast": bench.parse_corner_report(fast_from(SLOW, setup_slack="0.8", hold_slack="-0.02"), "fast"),
    }
    result = bench.summarise(corners, drc=0)
    assert result["setup_slack_ns"] == pytest.approx(-0.1234)
    assert result["hold_slack_ns"] == pytest.approx(-0.02)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.051)


def test_violations_from_drc_and_antenna_are_summed():
    corners = {corner: bench.parse_corner_report(SLOW, corner) for corner in ("slow", "fast")}
    result = bench.summarise(corners, drc=3)
    assert result["route_violations"] == 5
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 2


def test_router_count_is_its_last():
    log = "[INFO DRT-0199]   Number of violations = 41.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert bench.parse_route_drc(log) == 0
    assert bench.parse_route_drc(log + "[INFO DRT-0199]   Number of violations = 7.\n") == 7


def test_router_log_without_count_fails():
    with pytest.raises(bench.FlowBenchError):
        bench.parse_route_drc("[INFO DRT-0180] Post processing.\n")


@pytest.mark.parametrize("key", ["setup_slack", "hold_slack", "antenna_nets", "cells", "core_area"])
def test_missing_figure_fails(key):
    text = "\n".join(line for line in SLOW.splitlines() if not line.startswith(f"report {key} "))
    with pytest.raises(bench.FlowBenchError, match=key):
        bench.parse_corner_report(text, "slow")


def test_empty_or_garbled_report_fails():
    with pytest.raises(bench.FlowBenchError):
        bench.parse_corner_report("", "slow")
    with pytest.raises(bench.FlowBenchError):
        bench.parse_corner_report(SLOW.replace("report setup_slack -0.1234", "report setup_slack INF?"), "slow")
    with pytest.raises(bench.FlowBenchError):
        bench.parse_corner_report(SLOW.replace("report setup_slack -0.1234", "report setup_slack 1e+30"), "slow")


def test_constraint_on_nothing_fails():
    with pytest.raises(bench.FlowBenchError, match="ring_synchronizer"):
        bench.parse_corner_report(SLOW.replace("first* 16", "first* 0"), "slow")


def test_missing_corner_fails():
    with pytest.raises(bench.FlowBenchError):
        bench.summarise({"slow": bench.parse_corner_report(SLOW, "slow")}, drc=0)


def test_uncounted_pattern_fails():
    corners = {corner: bench.parse_corner_report(SLOW, corner) for corner in ("slow", "fast")}
    with pytest.raises(bench.FlowBenchError, match="storage"):
        bench.summarise(corners, drc=0, expected_objects=[("get_cells", "*receive_gearbox.storage*")])


def test_sdc_carries_every_rtl_constraint(tmp_path):
    path = tmp_path / "lane_logic.sdc"
    periods, blocks = lane_flow.write_sdc(str(path))
    text = path.read_text()
    assert periods == {"word_period": 6.4, "nibble_period": 3.2, "ring_period": 2.5}
    names = [name for name, _ in blocks]
    assert {"ring_counter.sv", "rx_gearbox.sv", "lane_logic.sv"} <= set(names)
    for _, block in blocks:
        for line in block:
            assert line in text
    assert "set_clock_groups" not in text
    assert text.count("create_clock") == 4


def test_constraint_block_parse(tmp_path):
    source = tmp_path / "crossing.sv"
    source.write_text(
        "// Crossing\n// Constraints:\n//   set_false_path -hold -from [get_clocks a] \\\n//     -to [get_clocks b]\n"
        "// Reason in prose.\nmodule crossing; endmodule\n"
    )
    blocks = lane_flow.constraint_blocks([str(source)])
    assert blocks == [("crossing.sv", ["set_false_path -hold -from [get_clocks a] \\", "  -to [get_clocks b]"])]
    assert lane_flow.object_patterns(blocks) == []


def test_empty_or_cut_constraint_block_fails(tmp_path):
    source = tmp_path / "crossing.sv"
    source.write_text("// Constraints:\n// nothing indented\nmodule crossing; endmodule\n")
    with pytest.raises(lane_flow.FlowError):
        lane_flow.constraint_blocks([str(source)])
    source.write_text("// Constraints:\n//   set_false_path -hold \\\nmodule crossing; endmodule\n")
    with pytest.raises(lane_flow.FlowError):
        lane_flow.constraint_blocks([str(source)])


def test_missing_objects_are_found():
    text = "[WARNING STA-0361] net 'word_rst_n' not found.\n[WARNING STA-0472] no valid objects specified for -through\n"
    assert len(lane_flow.missing_objects(text)) == 2
    assert lane_flow.missing_objects("[WARNING STA-1212] something else.\n") == []


def test_period_set_twice_fails():
    with pytest.raises(lane_flow.FlowError):
        lane_flow.clock_periods("set word_period 6.4\nset word_period 6.0\n")
    with pytest.raises(lane_flow.FlowError):
        lane_flow.clock_periods("create_clock -period 6.4 [get_ports clk]\n")


def test_derates_must_survive_in_the_routed_sdc():
    lane_flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(lane_flow.FlowError, match="late"):
        lane_flow.check_derates("set_timing_derate -early 0.9500\n")
    with pytest.raises(lane_flow.FlowError, match="early"):
        lane_flow.check_derates("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n")
