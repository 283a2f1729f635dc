#!/usr/bin/env python3
"""Crosstalk of one aggressor coil: transistor transmitter against the lane's replay of its terminal voltages

Runs the channel twice at one corner of a finished lane run, each die on its own package and decoupling as in the
lane, with the victim's transmit coil and the other coils held at the transmitting die's ground and the receive
coils on their terminations. First the aggressor coil is driven by the transistor transmitter (kit buffer,
pulse_generator, hbridge at code 7 and the lane's width code) from a PRBS7 stream, then by the lane bench's replay
of its recorded open-circuit voltages, placed at the same input edges, through the bridge's fitted output
resistance. Prints the peak crosstalk at the victim's comparator input of each and their largest difference.

    python3 benches/aggressor_replay.py build/.../spec/lane/slow
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.append(os.path.dirname(os.path.abspath(__file__)))

import lane  # noqa: E402
from model.spiceraw import read_raw  # noqa: E402

ROOT = lane.ROOT
BITS = 80
FIRST = 4e-9
STOP = 60e-9
COMPARED = (8e-9, 58e-9)


def corner_supply(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        found = re.search(r"^\.param vdd=([-+0-9.eE]+)", handle.read(), re.M)
    if not found:
        raise lane.LaneError(f"{folder}/header.spice sets no vdd")
    return float(found.group(1))


def trained_width(folder):
    with open(os.path.join(folder, "command.log")) as handle:
        found = re.findall(r"^width_code = (\d+)$", handle.read(), re.M)
    if not found:
        raise lane.LaneError(f"{folder}/command.log prints no width_code")
    return int(found[-1])


def deck(folder, drive, saved):
    return "\n".join([
        "* one aggressor coil, the other coils quiet",
        f".include {os.path.join(folder, 'header.spice')}",
        f".include {os.path.join(folder, 'lane_cells.spice')}",
        f".include {lane.STDCELLS}",
        f".include {os.path.join(ROOT, 'channel', 'coupled_coils.sp')}",
        f".include {lane.PACKAGE}",
        *lane.die_supplies(),
        "vtx_p tx_p vss 0", "vtx_n tx_n vss 0", "vag2_p ag2_p vss 0", "vag2_n ag2_n vss 0",
        "vckt_p ckt_p vss 0", "vckt_n ckt_n vss 0",
        "xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n vss vss_rx coupled_coils",
        "xtermination rx_p rx_n vdd_rx vss_rx termination",
        "xclock_termination ckr_p ckr_n vdd_rx vss_rx termination",
        drive,
        lane.INTEGRATION,
        ".control", "set num_threads=1", "set filetype=binary",
        f"tran 1p {STOP:.4e} 0 10p", f"write run.raw {saved}", ".endc", ".end", ""])


def run(place, text):
    os.makedirs(place, exist_ok=True)
    lane.write_spiceinit(place)
    with open(os.path.join(place, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(place, "deck.log"), "w") as output:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=output, stderr=subprocess.STDOUT)
    lane.check_log(os.path.join(place, "deck.log"), "deck.sp", result.returncode)
    return read_raw(os.path.join(place, "run.raw"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a lane bench's run folder at one corner")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    vdd = corner_supply(folder)
    width = trained_width(folder)
    levels = [("vdd" if (width >> bit) & 1 else "vss") for bit in range(2)]

    # Transistor transmitter
    stream = lane.prbs7(BITS, lane.AGGRESSOR_SEEDS[0])
    source = lane.stimulus("data", "data", lane.nrz_points(stream, FIRST, lane.UI, vdd), reference="vss")
    transistor = run(os.path.join(folder, "replay_check", "transistor"), deck(folder, "\n".join([
        source,
        "xbuffer din data vdd vss sg13g2_buf_2",
        f"xpulse din {levels[0]} {levels[1]} up dn vdd vss pulse_generator",
        "xbridge up dn vdd vdd vdd ag1_p ag1_n vdd vss hbridge"]), "v(rx_p) v(rx_n) v(din) v(vss)"))

    # Replay at the transistor run's own input edges, through the bridge's output resistance
    pulse = read_raw(os.path.join(folder, "model", "pulse", f"pulse{width}.raw"))
    resistance = lane.bridge_output_resistance(pulse, vdd)
    records = lane.terminal_records(pulse, vdd, resistance)
    launches, directions = lane.input_edges(transistor["time"], transistor["v(din)"] - transistor["v(vss)"], vdd / 2)
    drive = lane.aggressor_drive(records, launches, directions, STOP)
    lines = []
    for terminal in ("tx_p", "tx_n"):
        node = f"ag1_{terminal[-1]}"
        lines += [lane.stimulus(f"ag1_{terminal}", f"{node}_open", drive[terminal], reference="vss"),
                  f"rag1_{terminal} {node}_open {node} {resistance:.4g}"]
    replay = run(os.path.join(folder, "replay_check", "replay"), deck(folder, "\n".join(lines), "v(rx_p) v(rx_n)"))

    time = np.arange(COMPARED[0], COMPARED[1], 1e-12)
    crosstalk = {name: np.interp(time, waves["time"], waves["v(rx_p)"] - waves["v(rx_n)"])
                 for name, waves in (("transistor", transistor), ("replay", replay))}
    print(f"width_code = {width}")
    print(f"aggressor_ohms = {resistance:.3f}")
    print(f"transistor_crosstalk_mv = {1e3 * np.max(np.abs(crosstalk['transistor'])):.3f}")
    print(f"replay_crosstalk_mv = {1e3 * np.max(np.abs(crosstalk['replay'])):.3f}")
    print(f"largest_difference_mv = {1e3 * np.max(np.abs(crosstalk['transistor'] - crosstalk['replay'])):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (lane.LaneError, lane.MeasurementError, OSError) as error:
        print(f"aggressor_replay: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
