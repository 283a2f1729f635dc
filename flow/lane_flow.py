#!/usr/bin/env python3
"""Lane logic through the stock ORFS flow"""

import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
PLATFORM = "ihp-sg13g2"
DESIGN = "lane_logic"
SDC_HEAD = os.path.join(FLOW, "lane_logic.sdc")
REPORT_TCL = os.path.join(FLOW, "report.tcl")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PERIOD_LINE = re.compile(r"^set\s+(\w+_period)\s+([0-9.]+)\s*$")
OBJECT_PATTERN = re.compile(r"\[(get_nets|get_cells|get_pins)\s+([^\]\s]+)\s*\]")
# OpenSTA's warnings for an object that a constraint names and the netlist lacks
MISSING_OBJECT = re.compile(r"\[WARNING STA-\d+\] (?:.* not found\.|no valid objects specified.*)")


class FlowError(RuntimeError):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def constraint_blocks(sources):
    """Return (file, lines) for each '// Constraints:' comment block in the RTL."""
    blocks = []
    for path in sources:
        lines = open(path).read().splitlines()
        for index, line in enumerate(lines):
            if line.strip() != "// Constraints:":
                continue
            block = []
            for following in lines[index + 1:]:
                match = re.match(r"^//   (\s*\S.*)$", following)
                if not match:
                    break
                block.append(match.group(1).rstrip())
            if not block:
                raise FlowError(f"{os.path.basename(path)} has a Constraints block with no constraint under it")
            if block[-1].endswith("\\"):
                raise FlowError(f"{os.path.basename(path)} ends a Constraints block on a continued line")
            blocks.append((os.path.basename(path), block))
    return blocks


def clock_periods(head_text):
    """Return the name and value (ns) of each '*_period' variable the SDC head sets."""
    periods = {}
    for line in head_text.splitlines():
        match = PERIOD_LINE.match(line.strip())
        if match:
            if match.group(1) in periods:
                raise FlowError(f"the SDC sets {match.group(1)} twice")
            periods[match.group(1)] = float(match.group(2))
    if not periods:
        raise FlowError("the SDC sets no clock period")
    return periods


def object_patterns(blocks):
    """Return each (command, pattern) that the gathered constraints name, in order and once each."""
    patterns = []
    for _, block in blocks:
        for found in OBJECT_PATTERN.findall("\n".join(block)):
            if found not in patterns:
                patterns.append(found)
    return patterns


def missing_objects(text):
    """Return OpenSTA's warnings about named objects that the netlist lacks."""
    return [match.group(0) for match in MISSING_OBJECT.finditer(text)]


def write_sdc(path, sources=None):
    """Write the flow's SDC: the clock and port head, then every RTL Constraints block."""
    sources = sources or sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise FlowError("no RTL in rtl/*.sv")
    head = open(SDC_HEAD).read()
    periods = clock_periods(head)
    blocks = constraint_blocks(sources)
    if not blocks:
        raise FlowError("no Constraints block in the RTL")
    text = head.rstrip() + "\n"
    for name, block in blocks:
        text += f"\n# Crossings of {name}\n" + "\n".join(block) + "\n"
    # Keep an unchanged file as it is, so that make does not rerun the flow for it
    if not os.path.isfile(path) or open(path).read() != text:
        with open(path, "w") as handle:
            handle.write(text)
    return periods, blocks


def check_derates(sdc_text):
    """Fail unless the SDC that the flow wrote still sets the early and late derates of the head."""
    head = open(SDC_HEAD).read()
    for kind in ("early", "late"):
        wanted = re.search(rf"set_timing_derate -{kind} ([0-9.]+)", head)
        written = re.findall(rf"set_timing_derate -{kind} ([0-9.]+)", sdc_text)
        if not wanted or [float(value) for value in written] != [float(wanted.group(1))]:
            raise FlowError(f"the routed database's SDC does not set exactly the {kind} derate of the head")


def run_logged(command, log_path, env, cwd):
    with open(log_path, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(open(log_path).readlines()[-30:])
        raise FlowError(f"{' '.join(command[:3])} ... failed with code {result.returncode}, see {log_path}:\n{tail}")


def run(folder, keep=False):
    """Run the flow in folder and return a dict of its paths and costs; keep reuses the steps still up to date."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")
    folder = os.path.abspath(folder)
    work = os.path.join(folder, "orfs")
    if os.path.isdir(work) and not keep:
        shutil.rmtree(work)
    os.makedirs(work, exist_ok=True)

    # Gather the constraints
    sdc = os.path.join(folder, "lane_logic.sdc")
    periods, blocks = write_sdc(sdc)
    log(f"wrote {sdc} with {len(blocks)} Constraints blocks, periods "
        + ", ".join(f"{name} {value} ns" for name, value in periods.items()))

    # Run the stock flow up to its final report
    env = dict(os.environ)
    env.update({
        "LANE_ROOT": ROOT,
        "LANE_SDC": sdc,
        "WORK_HOME": work,
        "ABC_CLOCK_PERIOD_IN_PS": str(int(round(min(periods.values()) * 1000))),
    })
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}"]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    steps = [
        ("synthesis", "synth", os.path.join(results, "1_synth.odb")),
        ("floorplan", "floorplan", os.path.join(results, "2_floorplan.odb")),
        ("placement", "place", os.path.join(results, "3_place.odb")),
        ("clock tree", "cts", os.path.join(results, "4_cts.odb")),
        ("routing", "route", os.path.join(results, "5_route.odb")),
        ("final report", f"{os.path.join(logs, '6_report.log')} {os.path.join(results, '6_final.sdc')}",
         os.path.join(results, "6_final.odb")),
    ]
    for name, target, result in steps:
        log(f"{name} ({time.monotonic() - start:.0f} s)")
        run_logged(make + target.split(), os.path.join(folder, f"make_{name.replace(' ', '_')}.log"), env, folder)
        if not os.path.isfile(result):
            raise FlowError(f"{name} left no {result}")
        for path in sorted(glob.glob(os.path.join(logs, "*.log"))):
            missing = missing_objects(open(path, errors="replace").read())
            if missing:
                raise FlowError(f"{os.path.basename(path)} lacks objects that the constraints name:\n" + "\n".join(missing))

    # Time each corner alone on the routed database
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    final_sdc = os.path.join(results, "6_final.sdc")
    for path in (odb, spef, final_sdc):
        if not os.path.isfile(path):
            raise FlowError(f"the final report left no {path}")
    check_derates(open(final_sdc).read())
    corner_reports = {}
    for corner, liberty in CORNERS.items():
        log(f"timing the routed database at {corner} ({time.monotonic() - start:.0f} s)")
        report = os.path.join(folder, f"report_{corner}.log")
        report_env = dict(env)
        report_env.update({
            "FLOW_LIBERTY": os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty),
            "FLOW_ODB": odb,
            "FLOW_SDC": final_sdc,
            "FLOW_SPEF": spef,
            "FLOW_OBJECTS": " ".join(f"{command} {pattern}" for command, pattern in object_patterns(blocks)),
            "FLOW_REPORTS": folder,
            "FLOW_CORNER": corner,
        })
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", REPORT_TCL], report,
                   report_env, folder)
        corner_reports[corner] = report
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    return {
        "reports": corner_reports,
        "route_log": os.path.join(logs, "5_2_route.log"),
        "drc_report": os.path.join(reports, "5_route_drc.rpt"),
        "periods": periods,
        "object_patterns": object_patterns(blocks),
        "wall_s": time.monotonic() - start,
        "cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--sdc-only", action="store_true", help="write the gathered SDC into the folder and stop")
    parser.add_argument("--keep", action="store_true", help="reuse the folder's flow steps that are still up to date")
    arguments = parser.parse_args()
    os.makedirs(arguments.folder, exist_ok=True)
    try:
        if arguments.sdc_only:
            path = os.path.join(arguments.folder, "lane_logic.sdc")
            write_sdc(path)
            log(f"wrote {path}")
        else:
            paths = run(arguments.folder, arguments.keep)
            log(f"finished in {paths['wall_s']:.0f} s wall, {paths['cpu_s']:.0f} s CPU")
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
