#!/usr/bin/env python3
"""Lane logic flow bench"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import lane_flow  # noqa: E402

REPORT_LINE = re.compile(r"^report (\S+) (.*)$")
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
# A slack this large means that no path was timed
NO_PATH_NS = 1e6


class FlowBenchError(RuntimeError):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowBenchError(f"{what} is not a number: {text!r}") from None


def parse_corner_report(text, corner):
    """Return the figures of one corner's report, or fail on a missing or unreadable one."""
    figures = {"clocks": {}, "objects": {}}
    for line in text.splitlines():
        match = REPORT_LINE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        fields = value.split()
        if key == "clock":
            if len(fields) != 2:
                raise FlowBenchError(f"{corner}: unreadable clock line {line!r}")
            figures["clocks"][fields[0]] = number(fields[1], f"{corner} period of {fields[0]}")
        elif key == "objects":
            if len(fields) != 3:
                raise FlowBenchError(f"{corner}: unreadable objects line {line!r}")
            figures["objects"][f"{fields[0]} {fields[1]}"] = int(number(fields[2], f"{corner} count of {fields[1]}"))
        else:
            if len(fields) != 1:
                raise FlowBenchError(f"{corner}: unreadable line {line!r}")
            if key in figures:
                raise FlowBenchError(f"{corner}: {key} reported twice")
            figures[key] = number(fields[0], f"{corner} {key}")

    for key in ("setup_slack", "hold_slack", "setup_tns", "hold_tns", "antenna_nets", "cells", "core_area",
                "utilisation") + ELECTRICAL:
        if key not in figures:
            raise FlowBenchError(f"{corner}: the report has no {key}")
    if not figures["clocks"]:
        raise FlowBenchError(f"{corner}: the report lists no clock")
    for key in ("setup_slack", "hold_slack"):
        if abs(figures[key]) >= NO_PATH_NS:
            raise FlowBenchError(f"{corner}: {key} is {figures[key]:g}, so no path was timed")
    empty = [name for name, count in figures["objects"].items() if count == 0]
    if empty:
        raise FlowBenchError(f"{corner}: the routed netlist has nothing for " + ", ".join(empty))
    return figures


def parse_route_drc(text):
    """Return the detailed router's last count of violations."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise FlowBenchError("the detailed-route log has no count of violations")
    return int(counts[-1])


def summarise(corners, drc, expected_objects=()):
    """Combine the corners' figures and the router's count into the bench's figures."""
    if set(corners) != set(lane_flow.CORNERS):
        raise FlowBenchError(f"corners {sorted(corners)} were reported, not {sorted(lane_flow.CORNERS)}")
    antenna = {int(figures["antenna_nets"]) for figures in corners.values()}
    if len(antenna) != 1:
        raise FlowBenchError(f"the corners disagree on the antenna count: {sorted(antenna)}")
    for corner, figures in corners.items():
        missing = [f"{command} {pattern}" for command, pattern in expected_objects
                   if f"{command} {pattern}" not in figures["objects"]]
        if missing:
            raise FlowBenchError(f"{corner}: the report did not count " + ", ".join(missing))
    antenna_violations = antenna.pop()
    result = {
        "setup_slack_ns": min(figures["setup_slack"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack"] for figures in corners.values()),
    }
    for corner, figures in sorted(corners.items()):
        result[f"setup_slack_{corner}_ns"] = figures["setup_slack"]
        result[f"hold_slack_{corner}_ns"] = figures["hold_slack"]
        result[f"setup_tns_{corner}_ns"] = figures["setup_tns"]
        result[f"hold_tns_{corner}_ns"] = figures["hold_tns"]
        for key in ELECTRICAL:
            result[f"{key}_{corner}"] = int(figures[key])
    result["route_violations"] = drc + antenna_violations
    result["drc_violations"] = drc
    result["antenna_violations"] = antenna_violations
    slow = corners["slow"]
    result["cells"] = int(slow["cells"])
    result["core_area_um2"] = slow["core_area"]
    result["utilisation_pct"] = slow["utilisation"]
    for name, period in sorted(slow["clocks"].items()):
        result[f"period_{name}_ns"] = period
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)
    try:
        log(f"running the stock flow on lane_logic in {folder}")
        run = lane_flow.run(folder)
        corners = {}
        for corner, path in run["reports"].items():
            corners[corner] = parse_corner_report(open(path).read(), corner)
            log(f"{corner}: setup {corners[corner]['setup_slack']:.3f} ns, hold {corners[corner]['hold_slack']:.3f} ns")
        if not os.path.isfile(run["route_log"]):
            raise FlowBenchError(f"no detailed-route log at {run['route_log']}")
        drc = parse_route_drc(open(run["route_log"]).read())
        result = summarise(corners, drc, run["object_patterns"])
    except (lane_flow.FlowError, FlowBenchError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {run['wall_s']:.0f}")
    print(f"flow_cpu_s = {run['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
