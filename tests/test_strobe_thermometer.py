"""Tests of the strobe thermometer decode in Icarus"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "rtl", "strobe_thermometer.sv")

# Step the code up and down through every value, then jump, and print the outputs one clock after each code.
TESTBENCH = """
`timescale 1ns / 1ps
module thermometer_tb;
  logic clk = 0;
  logic rst_n = 0;
  logic [5:0] code = 6'd0;
  logic [63:1] on;
  strobe_thermometer decode (.clk(clk), .rst_n(rst_n), .code(code), .on(on));
  always #5 clk = ~clk;
  task automatic show(input integer value);
    code = value;
    @(posedge clk);
    #1 $display("code %0d on %b", value, on);
  endtask
  initial begin
    #6 $display("reset on %b", on);
    @(negedge clk);
    rst_n = 1;
    for (int value = 0; value < 64; value++) show(value);
    for (int value = 62; value >= 0; value--) show(value);
    show(40);
    show(3);
    $finish;
  end
endmodule
"""


def run_decode(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so the decode cannot be checked")
    bench = tmp_path / "thermometer_tb.sv"
    bench.write_text(TESTBENCH)
    image = tmp_path / "thermometer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), SOURCE, str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    return [line.split() for line in output.splitlines() if line.startswith(("code", "reset"))]


def thermometer(code):
    """on63 down to on1, as %b prints them"""
    return "".join("1" if segment <= code else "0" for segment in range(63, 0, -1))


def test_every_code_sets_exactly_the_segments_up_to_it(tmp_path):
    lines = run_decode(tmp_path)
    assert lines[0] == ["reset", "on", "0" * 63]
    codes = [int(line[1]) for line in lines[1:]]
    assert codes == list(range(64)) + list(range(62, -1, -1)) + [40, 3]
    for line in lines[1:]:
        assert line[3] == thermometer(int(line[1])), line[1]


def test_a_one_code_step_changes_one_segment(tmp_path):
    lines = run_decode(tmp_path)[1:]
    for before, after in zip(lines, lines[1:]):
        changed = sum(a != b for a, b in zip(before[3], after[3]))
        assert changed == abs(int(after[1]) - int(before[1])), (before[1], after[1])
    # code 5 turns on segments 1 to 5, not 5 alone or 6 and up
    assert thermometer(5).endswith("011111") and thermometer(5).count("1") == 5
