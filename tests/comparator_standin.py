"""Stand-in comparators for the offset benches' searches"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIDES = (1, -1, 1, -1)


def stand_in(deck_name, offsets, trim_step, sign_jumps=(0, 0, 0, 0)):
    """Four ideal comparators with known offsets and a sign-magnitude trim, wired to the deck's sources.

    Setting the sign bit also moves each flip point up by its sign_jumps entry (in volts of the
    comparator's own input), as unequal coupling of the two trim sides does in a drawn comparator. Each
    samples its decision in the 50 ps after its clock's rising edge and holds it on its dec node, as the
    StrongARM's decision latch does. The test currents flow into 11 ohm across rx_p and rx_n.
    """
    with open(os.path.join(ROOT, "benches", "offset_front_end.sp")) as handle:
        circuit = handle.read()
    with open(os.path.join(ROOT, "benches", deck_name)) as handle:
        deck = handle.read()
    sources = [line for line in circuit.splitlines() if re.match(r"iinput_|vt\d\d ", line)]
    lines = ["* search on stand-in comparators", "vrx vdd_rx 0 1.2", "vgnd vss_rx 0 0",
             "vcke ck_even 0 pulse(0 1.2 0.4n 40p 40p 760p 1.6n)",
             "vcko ck_odd 0 pulse(1.2 0 0.4n 40p 40p 760p 1.6n)",
             "rde ck_even ckd_even 50", "cde ckd_even 0 1p", "rdo ck_odd ckd_odd 50", "cdo ckd_odd 0 1p",
             "rdiff rx_p rx_n 11", "rcp rx_p cm 1k", "rcn rx_n cm 1k", "vcm cm 0 0.6"] + sources
    for index, (offset_v, jump) in enumerate(zip(offsets, sign_jumps)):
        clock = "even" if index < 2 else "odd"
        own = f"{SIDES[index]}*(v(rx_p) - v(rx_n))"
        magnitude = " + ".join(f"{2 ** bit}*u(v(t{index}_{bit}) - 0.6)" for bit in range(4))
        trim = f"(1 - 2*u(v(t{index}_4) - 0.6))*({magnitude})*{trim_step}"
        target = f"(({own} + {offset_v} + {trim} - {jump}*u(v(t{index}_4) - 0.6)) > 0 ? 1.2 : 0)"
        window = f"u(v(ck_{clock}) - 0.6)*u(0.6 - v(ckd_{clock}))"
        lines += [f"b{index} 0 dec{index} i = 0.01*{window}*({target} - v(dec{index}))",
                  f"c{index} dec{index} 0 10f", f"r{index} dec{index} 0 1g"]
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    return "\n".join(lines) + "\n.options method=trap\n" + control + "\n.end\n"


def run(folder, deck):
    (folder / "search.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "search.sp"], capture_output=True, text=True, cwd=folder)
