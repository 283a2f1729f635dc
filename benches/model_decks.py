"""Model bench decks"""

import os
import re
import sys

if os.path.dirname(os.path.abspath(__file__)) not in sys.path:
    sys.path.append(os.path.dirname(os.path.abspath(__file__)))

from lane import (EDGE, OPERATING_POINT, PACKAGE, QUARTER, START, STDCELLS, STRENGTH_CODE, UI, bits_of,  # noqa: E402
                  clock_wave, die_supplies, padded_clock, strobe_ties, tie)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL = os.path.join(ROOT, "channel", "coupled_coils.sp")

# The set/reset latch has no reset, and the operating point can leave it balanced halfway, where its first time
# step failed to converge on the extracted front end. It starts low.
def nrz_start(node="nrz"):
    return f".nodeset v({node})=0"


# Isolated transitions of the pulse deck, far enough apart for the ringing to die
RISE_AT = 1.5e-9
FALL_AT = 5.5e-9
PULSE_STOP = 9.5e-9
PULSE_CLOCK_DELAY = 0.3e-9
# A 10 ps step limit moved the main lobe by under 0.2 mV from a 5 ps one, and a 15 ps limit by 0.3 mV at fast.
PULSE_MAX_STEP = 10e-12

STROBE_START = 0.4e-9
# Clock edges are counted from the first rising edge at the source, rising on even counts. The first code of a run
# is measured on edges 4 and 5, after its plates have settled from their power-up charge over two periods.
STROBE_FIRST_EDGE = 4
# Time from the end of a code step to the next measured clock edge, for the new plate and its node to settle
STROBE_SETTLE = 0.2e-9
# Codes in one continuous run. The floating plates of the segments that are off settle for about 100 ns after the
# operating point, so at slow the later codes of a 16-code run read up to 2.1 ps from their own fresh runs, and
# the second code of a run within 0.9 ps. Runs of four read each delay within 1.7 ps of runs of two at slow,
# about 4% of its 41 ps step there, with the same step and range, in 12 to 17% less simulated time and half the
# operating points.
STROBE_RUN_CODES = 4
# Bound on the time from a clock edge at the source to its edge out of the line at codes 0 and 63, below each
# receive supply (slow, typical, fast). Each is the kit buffer's and the line's measured delay plus 0.4 to 0.7 ns.
STROBE_DELAY_BOUNDS = ((1.17, 1.75e-9, 4.4e-9), (1.23, 1.35e-9, 3.0e-9), (float("inf"), 1.05e-9, 2.1e-9))
# The drift run's cold corner has typical process at the fast supply. Its line is slower than the fast corner's,
# whose bound left edge 17 of codes 48 to 51 still inside the line, so it takes typical's bound.
STROBE_CORNER_BOUNDS = {"cold_high": (1.35e-9, 3.0e-9)}
# A 20 ps step limit moved the line's delays by 3 to 10 ps.
STROBE_MAX_STEP = 10e-12

# Three strobe edges of each phase follow the 8 ns in which the receive clock settles.
CLOCK_PATH_STOP = 12.8e-9
# A 20 ps step limit moved the strobe edges by 12 ps at fast.
CLOCK_PATH_MAX_STEP = 10e-12

# Threshold and trim ramp
# The test current rises over the first half of the run at threshold code 1 and falls over the second at code 7.
# RAMP_SPAN is the input it gives through the coil's 25 C metal; the slow corner's hot coil gives about a third more
# and the fast corner's cold one a fifth less. On the extracted front end a trim step on the inn side reached
# 6.6 mV at slow, and six of them at fast ran past a 60 mV span, so the span is 90 mV.
RAMP_START = 2.0e-9
RAMP_CYCLES = 50
RAMP_SETTLE = 3
RAMP_SPAN = 0.09
RAMP_THRESHOLDS = (1, 7)
RAMP_TRIM = 6
# A 12.5 ps step limit moved the high threshold's flip at fast by one ramp step, and a 5 ps one moved no flip.
RAMP_MAX_STEP = 10e-12

# Aperture vernier
VERNIER_START = 2.0e-9
# The induced step sweeps from 110 ps before ck_even to 65 ps after it. The coil and termination delay its crossing
# on the comparator input by about 140 ps at slow, so the crossings sweep about 30 to 205 ps after the edge, beyond
# the centres met at the corners (49 to 97 ps) on either side.
VERNIER_FIRST = -110e-12
VERNIER_STEP = 5e-12
VERNIER_CYCLES = 36
VERNIER_LEVEL = 0.06
VERNIER_MAX_STEP = 10e-12

# Input per unit of test current across the receive coil at 25 C: the coil's 11.46 ohm metal beside the 240 ohm
# termination
COIL_OHMS = 10.94
# Mutual inductance of the transmit and receive coils, k 0.22 of 11.5 nH
MUTUAL = 2.53e-9
# The StrongARM's dp and dn fall from the supply to about 0.6 of it over the aperture.
INTEGRATING_LEVEL = 0.8
# The integrating bias is found on a coarse sweep of the even clock, then on a fine one across the coarse crossing.
# The fine sweep's points lie on the grid of a fine sweep from 0 V, so the interpolated bias is the same as that
# sweep's.
BIAS_COARSE = 0.02
BIAS_FINE = 0.002
FREQUENCY_START = 1e6
FREQUENCY_STOP = 40e9
FREQUENCY_POINTS = 40


def _header(title, env, netlist, extra=()):
    lines = [f"* {title}, {env['corner']} corner",
             f".include {env['header']}",
             f".include {netlist}",
             f".include {STDCELLS}"]
    lines += [f".include {path}" for path in extra]
    return lines


def _codes(value, width, high, low):
    return " ".join(tie(bit, high, low) for bit in bits_of(value, width))


def _trim_nets(trims):
    return " ".join(_codes(code & 0x1F, 5, "vdd_rx", "vss_rx") for code in trims)


def _pwl(points):
    pairs = [f"{when:.6e} {value:.6g}" for when, value in points]
    lines = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _idle_aggressors():
    """Aggressor coils held at the transmitting die's ground at both terminals, as an idle bridge's low sides
    hold them.

    Idle bridges in their place moved the pulse deck's lobes by under 0.05 mV and the clock path's sampling
    times by under 0.05 ps at slow and fast, and cost 102 transistors at every time point.
    """
    return [f"vag{index}_{side} ag{index}_{side} vss 0" for index in (1, 2) for side in ("p", "n")]


def _control(body):
    return ["", ".control", "set num_threads=1", "set filetype=binary"] + body + [".endc", ".end", ""]


# ngspice takes a hundredth of a transient's print step as its first time step. With a 1 ps print step the clock
# supply deck at fast stopped in that 10 fs step, "timestep too small" at xpackage.vdd_bond, from a gmin-stepped
# operating point and from the held-source transient alike, while 100 fs ran. Every transient prints at the step
# limit of 10 ps, so its first step is 100 fs; the points of a run are ngspice's own time points either way.
PRINT_STEP = 10e-12


def _transient_control(body):
    """Control of a deck whose transients start on the packaged supplies, from the lane's operating point.

    The lane's held-source transient settles the supplies and bonds first, and each transient of the deck
    starts from it.
    """
    return _control([OPERATING_POINT] + body)


# Pulse deck
def pulse_deck(env, netlist, widths, channel=CHANNEL):
    """Isolated rising and falling data edge through the code-7 transmitter, channel and clocked front end.

    The width code is stepped by alter, one transient a code. The current into the coil is recorded at both
    terminals, because part of it charges the coil's capacitance to ground on the way.
    """
    lines = _header("received pulse and coil current of one transition", env, netlist, [channel, PACKAGE])
    lines += [""] + die_supplies()
    lines += ["",
              "* data edges from the board, through a pad and a kit buffer"]
    lines += padded_clock("data", "din", f"pulse(0 {{vdd}} {RISE_AT:.4e} {EDGE:.3e} {EDGE:.3e} "
                                         f"{FALL_AT - RISE_AT - EDGE:.4e} 100n)", "0", "vdd", "vss", "sg13g2_buf_2")
    lines += ["xwire_din din vss cparasitic c=5f",
              "",
              "* width code, stepped by alter",
              "vwidth0 width0 vss 0",
              "vwidth1 width1 vss 0",
              "",
              "* transmitter at strength code 7",
              "xpulse din width0 width1 up dn vdd vss pulse_generator",
              f"xbridge up dn {_codes(STRENGTH_CODE, 3, 'vdd', 'vss')} tx_drive tx_return vdd vss hbridge",
              "vcoil tx_drive tx_p 0",
              "vcoil_n tx_return tx_n 0",
              "",
              "* channel with idle aggressor and clock coils: the transmitting coils held at their die's ground,",
              "* the receiving clock coil on its termination"]
    lines += _idle_aggressors()
    lines += ["vckt_p ckt_p vss 0",
              "vckt_n ckt_n vss 0",
              "xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n vss vss_rx coupled_coils",
              "xclock_termination ckr_p ckr_n vdd_rx vss_rx termination",
              "",
              "* comparator clocks from the receiving die's board, through a pad, a kit buffer and the clock buffers"]
    lines += padded_clock("clock", "ck", clock_wave("{vdd_rx}", PULSE_CLOCK_DELAY, UI, 2 * UI), "board_vss_rx",
                          "vdd_rx", "vss_rx")
    lines += ["xbuffers ck ck_even ck_odd rck0 rck90 rck180 rck270 vdd_rx vss_rx clock_buffers",
              "",
              "* receive front end at the threshold floor",
              f"xfrontend rx_p rx_n ck_even ck_odd {_trim_nets([0, 0, 0, 0])} "
              f"{_codes(5, 5, 'vdd_rx', 'vss_rx')} nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend",
              "xload_nrz nrz vss_rx cparasitic c=10f",
              nrz_start()]
    # The terminal voltages serve the lane bench, which drives its aggressor coils with them.
    saved = "v(din) v(up) v(dn) v(rx_p) v(rx_n) i(vcoil) i(vcoil_n) v(tx_p) v(tx_n) v(vss) v(ck_even) v(ck_odd)"
    lines += ["", f".save {saved}"]
    body = []
    for width in widths:
        levels = bits_of(width, 2)
        body += [f"alter vwidth0 dc = {levels[0] * env['vdd']:.4g}",
                 f"alter vwidth1 dc = {levels[1] * env['vdd']:.4g}",
                 f"tran {PRINT_STEP:.3e} {PULSE_STOP:.4e} 0 {PULSE_MAX_STEP:.3e}",
                 f"write pulse{width}.raw {saved}",
                 "destroy all"]
    return "\n".join(lines + _transient_control(body))


# Strobe deck
def strobe_bound(env, code):
    """Bound on the time from a clock edge to its edge out of the line at this code.

    The line's delay grows nearly linearly with code, so the bound is a straight line between codes 0 and 63.
    """
    first, final = STROBE_CORNER_BOUNDS.get(env.get("corner")) or next(
        (low, high) for supply, low, high in STROBE_DELAY_BOUNDS if env["vdd_rx"] < supply)
    return first + (final - first) * code / 63


def strobe_schedule(env, codes):
    """Steps of one continuous run over consecutive rising codes, and the run's stop time.

    Each step is (code, time at which its segment starts to switch on, first of its two measured clock edges);
    the first code has no change time, because it is the operating point's. A code holds until its second
    measured edge has left the line, so no measured edge is ever inside the line while a segment switches.
    """
    codes = list(codes)
    if not codes or any(later != earlier + 1 for earlier, later in zip(codes, codes[1:])):
        raise ValueError(f"a strobe run steps up one code at a time, which {codes} does not")
    steps = []
    edge = STROBE_FIRST_EDGE
    change = None
    for code in codes:
        steps.append((code, change, edge))
        change = STROBE_START + (edge + 1) * UI + strobe_bound(env, code)
        while STROBE_START + edge * UI < change + EDGE + STROBE_SETTLE:
            edge += 1
    return steps, change


def strobe_windows(env, codes):
    """For each code of a run, the span in which it holds (from the end of its step to the next step) and its
    first measured clock edge."""
    steps, stop = strobe_schedule(env, codes)
    changes = [change for _, change, _ in steps[1:]] + [stop]
    return [(0.0 if change is None else change + EDGE, until, edge)
            for (_, change, edge), until in zip(steps, changes)]


def strobe_runs(codes):
    """Consecutive codes split into the continuous runs of one deck."""
    codes = list(codes)
    return [codes[index:index + STROBE_RUN_CODES] for index in range(0, len(codes), STROBE_RUN_CODES)]


def strobe_deck(env, netlist, codes):
    """The line loaded by the clock buffers, one transient a run of consecutive codes.

    Each run starts from the operating point at its first code and switches one more segment on for each
    later code. Every segment input has its own PWL source, set by alter before each run.
    """
    lines = _header("strobe line stepped through its codes, loaded by the clock buffers", env, netlist, [PACKAGE])
    lines += [""] + die_supplies(transmit=False)
    lines += ["", "* 625 MHz clock from the board, through a pad and a kit buffer"]
    lines += padded_clock("clock", "ck", clock_wave("{vdd_rx}", STROBE_START, UI, 2 * UI), "board_vss_rx", "vdd_rx",
                          "vss_rx")
    lines += ["", "* segment inputs, set by alter"]
    lines += [f"von{segment} on{segment} vss_rx pwl(0 0 1 0)" for segment in range(1, 64)]
    lines += ["",
              "* line under test and its own load",
              f"xstrobe ck {' '.join(f'on{segment}' for segment in range(1, 64))} ck_strobe vdd_rx vss_rx strobe_line",
              "xbuffers ck_strobe ck_even ck_odd rck0 rck90 rck180 rck270 vdd_rx vss_rx clock_buffers",
              "",
              ".save v(ck) v(ck_strobe) v(vss_rx)",
              "",
              "* Plain Newton misses this operating point and gmin stepping after it finds it. With the die's",
              "* package in the deck, gmin stepping straight away (noopiter) missed it at code 20."]
    high = env["vdd_rx"]
    levels = {segment: "0 0 1 0" for segment in range(1, 64)}
    body = []
    for run in strobe_runs(codes):
        steps, stop = strobe_schedule(env, run)
        wanted = {segment: (f"0 {high:.4g} 1 {high:.4g}" if segment <= run[0] else "0 0 1 0")
                  for segment in range(1, 64)}
        for code, change, _ in steps[1:]:
            wanted[code] = f"0 0 {change:.6e} 0 {change + EDGE:.6e} {high:.4g}"
        for segment in range(1, 64):
            if wanted[segment] != levels[segment]:
                body.append(f"alter @von{segment}[pwl] = [ {wanted[segment]} ]")
        levels = wanted
        body += [f"tran {PRINT_STEP:.3e} {stop:.4e} 0 {STROBE_MAX_STEP:.3e}",
                 f"write strobe{run[0]}.raw v(ck) v(ck_strobe) v(vss_rx)",
                 "destroy all"]
    return "\n".join(lines + _transient_control(body))


# Forwarded clock path
# Transmit nodes whose slopes time a data or clock edge, read by the jitter measurement
TRANSMIT_SLOPE_NODES = ["ck0", "xserialiser.ck0_n", "xserialiser.c0", "xserialiser.t0", "xserialiser.pair01",
                        "xserialiser.merged_n", "dout", "xpulse.dinb", "xpulse.dinp", "xpulse.upb", "up",
                        "xbridge.p_g0", "clock_tx", "xclock_pulse.dinb", "xclock_pulse.dinp", "xclock_pulse.upb",
                        "clock_up", "xclock_bridge.p_g0"]


def _clock_path_lines(env, netlist, code, data, channel=CHANNEL):
    """Both dies with the forwarded clock's transmitter, the coils and the receive clock path at a strobe code.

    With data the serialiser, toggling every UI, feeds the data transmitter; without it the data coil is held at
    the transmitting die's ground, as an idle bridge's low sides hold it.
    """
    title = f"forwarded clock path at strobe code {code}" + ("" if data else ", data transmitter idle")
    lines = _header(title, env, netlist, [channel, PACKAGE])
    lines += [""] + die_supplies()
    if data:
        lines += ["", "* quarter-rate phases and forwarded clock from the board, through pads and kit buffers, as "
                  "the lane", "* launches them"]
        for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
            wave = clock_wave("{vdd}", START + index * UI, QUARTER / 2, QUARTER)
            lines += padded_clock(f"phase_{name}", name, wave, "0", "vdd", "vss")
    else:
        lines += ["", "* forwarded clock from the board, through a pad and a kit buffer, as the lane launches it"]
    lines += padded_clock("forward", "clock_tx", clock_wave("{vdd}", START, UI, 2 * UI), "0", "vdd", "vss")
    if data:
        lines += ["", "* nibble 1010 through kit buffers"]
        for bit, level in enumerate((1, 0, 1, 0)):
            lines.append(f"xnibble{bit} d{bit} {'vdd' if level else 'vss'} vdd vss sg13g2_buf_2")
            lines.append(f"xwire_d{bit} d{bit} vss cparasitic c=15f")
        width_bits = bits_of(DATA_WIDTH, 2)
        lines += ["",
                  "* data transmitter",
                  "xserialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss serialiser",
                  f"xpulse dout {tie(width_bits[0], 'vdd', 'vss')} {tie(width_bits[1], 'vdd', 'vss')} up dn vdd vss "
                  "pulse_generator",
                  f"xbridge up dn {_codes(STRENGTH_CODE, 3, 'vdd', 'vss')} tx_p tx_n vdd vss hbridge"]
    else:
        lines += ["", "* idle data coil", "vtx_p tx_p vss 0", "vtx_n tx_n vss 0"]
    lines += ["",
              "* forwarded clock transmitter, short on-time, full strength",
              "xclock_pulse clock_tx clock_up clock_dn vdd vss clock_pulse_generator",
              "xclock_bridge clock_up clock_dn ckt_p ckt_n vdd vss clock_hbridge",
              "",
              "* channel with idle aggressors"]
    lines += _idle_aggressors()
    lines += ["xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n vss vss_rx coupled_coils",
              "",
              f"* receive clock path at strobe code {code}",
              "xclock_termination ckr_p ckr_n vdd_rx vss_rx termination",
              "xclock_receiver ckr_p ckr_n ck vdd_rx vss_rx clock_receiver",
              f"xstrobe ck {strobe_ties(code, 'vdd_rx', 'vss_rx')} ck_strobe vdd_rx vss_rx strobe_line",
              "xbuffers ck_strobe ck_even ck_odd rck0 rck90 rck180 rck270 vdd_rx vss_rx clock_buffers",
              "",
              "* receive front end as the clock buffers' load",
              f"xfrontend rx_p rx_n ck_even ck_odd {_trim_nets([0, 0, 0, 0])} "
              f"{_codes(5, 5, 'vdd_rx', 'vss_rx')} nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend",
              "xload_nrz nrz vss_rx cparasitic c=10f",
              nrz_start()]
    return lines


# Width code of the data transmitter in the clock path deck
DATA_WIDTH = 1


def clock_path_deck(env, netlist, width=DATA_WIDTH):
    """The lane's transmit phases and forwarded clock, the serialiser toggling every UI, and the receive clock path.

    The nibble is held at 1010, so dout changes at the start of every UI. The strobe line is at code 0.
    """
    if width != DATA_WIDTH:
        raise ValueError(f"the clock path deck runs the data transmitter at width code {DATA_WIDTH}")
    lines = _clock_path_lines(env, netlist, 0, data=True)
    saved = ["v(dout)", "v(ck)", "v(ck_even)", "v(ck_odd)", "v(ckr_p)", "v(ckr_n)", "v(vss)", "v(vss_rx)",
             "v(xclock_receiver.ap)", "v(xclock_receiver.an)", "v(xclock_receiver.tapp)", "v(xclock_receiver.tapn)"]
    saved += [f"v({node})" for node in TRANSMIT_SLOPE_NODES if f"v({node})" not in saved]
    body = [f"tran {PRINT_STEP:.3e} {CLOCK_PATH_STOP:.4e} 0 {CLOCK_PATH_MAX_STEP:.3e}",
            "write clock.raw " + " ".join(saved)]
    # At typical process, -40 C and 1.26 V the operating point failed in gmin and source stepping without it:
    # at code 0 every plate of the strobe line floats, and rshunt gives them the lane's 1e12 ohm path.
    options = ".options method=trap reltol=1e-3 trtol=20 rshunt=1e12"
    return "\n".join(lines + ["", ".save " + " ".join(saved), options] + _transient_control(body))


# Receive nodes whose slopes time a strobe edge at the comparators
RECEIVE_SLOPE_NODES = (["ck"] + [f"xstrobe.n{stage}" for stage in range(17)]
                       + ["ck_strobe", "xbuffers.ckb", "xbuffers.ckd", "xbuffers.o2", "xbuffers.e1", "xbuffers.e2",
                          "ck_even", "ck_odd"])
# The receiving die's supply step of the sensitivity run
SUPPLY_STEP = 0.01
# Two strobe edges of each phase follow the 8 ns in which the receive clock settles.
CLOCK_SUPPLY_STOP = 11.4e-9


def clock_supply_deck(env, netlist, code, channel=CHANNEL):
    """The receive clock path at a strobe code, at the receiving die's supply and again 10 mV above it.

    The data transmitter is left out, because the strobe edges are timed against the forwarded clock's source,
    whose die does not move. The first run's waveforms also give the slopes of the strobe line and clock
    buffers at this code, and the delay from the clock receiver's input to ck_even.
    """
    lines = _clock_path_lines(env, netlist, code, data=False, channel=channel)
    saved = ["v(vss_rx)", "v(ckr_p)", "v(ckr_n)"] + [f"v({node})" for node in RECEIVE_SLOPE_NODES]
    raised = env["vdd_rx"] + SUPPLY_STEP
    body = [f"tran {PRINT_STEP:.3e} {CLOCK_SUPPLY_STOP:.4e} 0 {CLOCK_PATH_MAX_STEP:.3e}",
            "write supply_nominal.raw " + " ".join(saved),
            "destroy all",
            f"alter vrx dc = {raised:.6g}",
            f"tran {PRINT_STEP:.3e} {CLOCK_SUPPLY_STOP:.4e} 0 {CLOCK_PATH_MAX_STEP:.3e}",
            "write supply_raised.raw " + " ".join(saved)]
    # At slow and strobe code 23 the first time step failed to converge without it: the strobe line's off
    # plates float, as in the lane, and rshunt gives them the lane's 1e12 ohm path.
    options = ".options method=trap reltol=1e-3 trtol=20 rshunt=1e12"
    return "\n".join(lines + ["", ".save " + " ".join(saved), options] + _transient_control(body))


# Stage jitter decks
# Each stage is (name, input node, output node); every stage inverts. A stage is measured with its input held
# through a 1 mohm pin at the level that puts its output at half its die's supply, so the stages before it add
# no noise of their own to its output.
TRANSMIT_STAGES = {
    "transmit_data": [
        ("serialiser_phase_input", "ck0", "xserialiser.ck0_n"),
        ("serialiser_phase_driver", "xserialiser.ck0_n", "xserialiser.c0"),
        ("serialiser_window", "xserialiser.c0", "xserialiser.t0"),
        ("serialiser_pair", "xserialiser.t0", "xserialiser.pair01"),
        ("serialiser_merge", "xserialiser.pair01", "xserialiser.merged_n"),
        ("serialiser_output", "xserialiser.merged_n", "dout"),
        ("pulse_input", "dout", "xpulse.dinb"),
        ("pulse_buffer", "xpulse.dinb", "xpulse.dinp"),
        ("pulse_gate", "xpulse.dinp", "xpulse.upb"),
        ("pulse_output", "xpulse.upb", "up"),
        ("bridge_drive", "up", "xbridge.p_g0"),
    ],
    "transmit_clock": [
        ("clock_pulse_input", "clock_tx", "xclock_pulse.dinb"),
        ("clock_pulse_buffer", "xclock_pulse.dinb", "xclock_pulse.dinp"),
        ("clock_pulse_gate", "xclock_pulse.dinp", "xclock_pulse.upb"),
        ("clock_pulse_output", "xclock_pulse.upb", "clock_up"),
        ("clock_bridge_drive", "clock_up", "xclock_bridge.p_g0"),
    ],
}
# Nodes held for the whole transmit deck, so each stage's other inputs let it switch as it does on a rising
# edge: the window's data bit high, the ramps at their start (a held ramp follows dinp at DC and would close
# the output gate), and the falling edge's drive low.
TRANSMIT_HOLDS = [("xserialiser.q0", "{vdd}"), ("xpulse.xr", "0"), ("dn", "0"), ("xclock_pulse.xr", "0"),
                  ("clock_dn", "0")]
RECEIVE_STAGES = {
    "strobe_line": ([("strobe_input", "ck", "xstrobe.n0")]
                    + [(f"strobe_stage{stage}", f"xstrobe.n{stage - 1}", f"xstrobe.n{stage}") for stage in range(1, 17)]
                    + [("strobe_drive", "xstrobe.n16", "ck_strobe")]),
    "clock_buffers_even": [
        ("buffer_input", "ck_strobe", "xbuffers.ckb"),
        ("buffer_clock", "xbuffers.ckb", "xbuffers.ckd"),
        ("buffer_even_predriver", "xbuffers.o1", "xbuffers.o2"),
        ("buffer_even_driver", "xbuffers.o2", "ck_even"),
    ],
    "clock_buffers_odd": [
        ("buffer_input", "ck_strobe", "xbuffers.ckb"),
        ("buffer_clock", "xbuffers.ckb", "xbuffers.ckd"),
        ("buffer_odd_splitter", "xbuffers.ckd", "xbuffers.e1"),
        ("buffer_odd_predriver", "xbuffers.e1", "xbuffers.e2"),
        ("buffer_odd_driver", "xbuffers.e2", "ck_odd"),
    ],
}
PIN_ON = 1e-3
PIN_OFF = 1e12
# Every stage trips between a twentieth and nineteen twentieths of its supply (the pulse generator's pass gate
# stage near a fifth at slow). The fine sweep's 5 mV steps put the output
# within a few mV of half the supply, which the bench checks.
JITTER_COARSE = 0.05
JITTER_FINE = 0.005
JITTER_SWEEP = "dec 6 1e6 1e11"
# The strobe line's inner stages are one cell on one supply, so they trip at the first one's bias, which the
# bench still checks at each stage's output.
SAME_BIAS = {f"strobe_stage{stage}": "strobe_stage1" for stage in range(2, 17)}


def unique_stages(groups):
    """Every stage of the groups once, in order."""
    seen = {}
    for stages in groups.values():
        for stage in stages:
            seen.setdefault(stage[0], stage)
    return list(seen.values())


def _pin_lines(stages, ground):
    lines = []
    for name, node, _ in stages:
        lines += [f"vpin_{name} pin_{name} {ground} dc 0 ac 0", f"rpin_{name} pin_{name} {node} {PIN_OFF:g}"]
    return lines


def stage_clamps(groups):
    """For each stage, the pins two stages on in each chain it belongs to, which hold the next stages' outputs low.

    With every stage behind a pinned one left free, the whole chain sat near its trip points at once, and at
    fast the DC sweep stopped with a time step too small. The next stage's output is held where it stands
    before the edge (low, since each stage inverts and the sweep rises), so the stage keeps its real load.
    """
    clamps = {}
    for stages in groups.values():
        for index, (name, _, _) in enumerate(stages):
            held = clamps.setdefault(name, [])
            if index + 2 < len(stages) and stages[index + 2][0] not in held:
                held.append(stages[index + 2][0])
    return {name: held for name, held in clamps.items() if held}


def _stage_control(groups, supply, ground):
    """Find each stage's bias on a coarse and a fine sweep of its pin, then its output noise there.

    Each stage writes its pin level and output voltage to bias.txt, which the bench checks, because a
    measurement that fails in ngspice leaves no error behind.
    """
    level = supply / 2
    clamps = stage_clamps(groups)
    body = []
    for name, _, output in unique_stages(groups):
        source = f"vpin_{name}"
        held = clamps.get(name, [])
        body += [f"alter rpin_{clamp} = {PIN_ON:g}" for clamp in held]
        same = SAME_BIAS.get(name)
        if same is not None:
            body += [f"alter rpin_{name} = {PIN_ON:g}",
                     f"set bias_{name} = $bias_{same}",
                     f"alter {source} dc = $bias_{name}"]
        else:
            # Each sweep runs up from ground and, where it finds no crossing, down from the supply in a circuit
            # read afresh with this stage's pins set again. At slow the clock buffers' input stage found no
            # operating point at the bottom of an upward sweep at strobe code 23, and at code 3 none at the top
            # of a downward one, whose failed solution then stalled the stages after it. A failed meas keeps the
            # value that its vector was given in the sweep's own plot just before it.
            restart = (["reset"] + [f"alter rpin_{clamp} = {PIN_ON:g}" for clamp in held]
                       + [f"alter rpin_{name} = {PIN_ON:g}"])
            body += [f"alter rpin_{name} = {PIN_ON:g}",
                     f"dc {source} {0.05 * supply:.4g} {0.95 * supply:.4g} {JITTER_COARSE:g}",
                     f"let found_{name} = -1",
                     f"let swept_{name} = v({output}) - v({ground})",
                     f"meas dc found_{name} when swept_{name}={level:.4g} fall=1",
                     f"let coarse_{name} = found_{name}",
                     f"if coarse_{name} < 0",
                     *restart,
                     f"dc {source} {0.95 * supply:.4g} {0.05 * supply:.4g} {-JITTER_COARSE:g}",
                     f"let found_{name} = -1",
                     f"let swept_{name} = v({output}) - v({ground})",
                     f"meas dc found_{name} when swept_{name}={level:.4g} rise=1",
                     f"let coarse_{name} = found_{name}",
                     "end",
                     f"let low_{name} = coarse_{name} - {JITTER_COARSE:g}",
                     f"let high_{name} = coarse_{name} + {JITTER_COARSE:g}",
                     f"dc {source} $&low_{name} $&high_{name} {JITTER_FINE:g}",
                     f"let found_{name} = -1",
                     f"let fine_{name} = v({output}) - v({ground})",
                     f"meas dc found_{name} when fine_{name}={level:.4g} fall=1",
                     f"let bias_{name} = found_{name}",
                     f"if bias_{name} < 0",
                     *restart,
                     f"dc {source} $&high_{name} $&low_{name} {-JITTER_FINE:g}",
                     f"let found_{name} = -1",
                     f"let fine_{name} = v({output}) - v({ground})",
                     f"meas dc found_{name} when fine_{name}={level:.4g} rise=1",
                     f"let bias_{name} = found_{name}",
                     "end",
                     f"set bias_{name} = \"$&bias_{name}\"",
                     f"alter {source} dc = $bias_{name}"]
        body += ["op",
                 f"let output_{name} = v({output}) - v({ground})",
                 f"echo {name} $bias_{name} $&output_{name} >> bias.txt",
                 f"noise v({output},{ground}) {source} {JITTER_SWEEP}",
                 "setplot previous",
                 f"wrdata noise_{name}.txt onoise_spectrum",
                 f"alter rpin_{name} = {PIN_OFF:g}",
                 f"alter {source} dc = 0"]
        body += [f"alter rpin_{clamp} = {PIN_OFF:g}" for clamp in held]
    return body + ["echo stages_done"]


def transmit_jitter_deck(env, netlist):
    """The data and clock transmitters on their die, each stage in turn held at its switching point for .noise.

    The phases, forwarded clock and nibble stand at DC behind their pads and kit buffers: ck0 low, ck90 and
    ck180 low and ck270 high, so window 0 alone can open the serialiser's output. The bridges drive the coils
    and the receiving die's terminations.
    """
    lines = _header("transmit stage noise at the switching points", env, netlist, [CHANNEL, PACKAGE])
    lines += [""] + die_supplies()
    lines += ["", "* phases and forwarded clock standing still, through pads and kit buffers"]
    for name, level in (("ck0", "0"), ("ck90", "0"), ("ck180", "0"), ("ck270", "{vdd}")):
        lines += padded_clock(f"phase_{name}", name, f"dc {level}", "0", "vdd", "vss")
    lines += padded_clock("forward", "clock_tx", "dc 0", "0", "vdd", "vss")
    lines += ["", "* nibble 1010 through kit buffers"]
    for bit, level in enumerate((1, 0, 1, 0)):
        lines.append(f"xnibble{bit} d{bit} {'vdd' if level else 'vss'} vdd vss sg13g2_buf_2")
        lines.append(f"xwire_d{bit} d{bit} vss cparasitic c=15f")
    width_bits = bits_of(DATA_WIDTH, 2)
    lines += ["",
              "* data and clock transmitters",
              "xserialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss serialiser",
              f"xpulse dout {tie(width_bits[0], 'vdd', 'vss')} {tie(width_bits[1], 'vdd', 'vss')} up dn vdd vss "
              "pulse_generator",
              f"xbridge up dn {_codes(STRENGTH_CODE, 3, 'vdd', 'vss')} tx_p tx_n vdd vss hbridge",
              "xclock_pulse clock_tx clock_up clock_dn vdd vss clock_pulse_generator",
              "xclock_bridge clock_up clock_dn ckt_p ckt_n vdd vss clock_hbridge",
              "",
              "* coils and the receiving die's terminations"]
    lines += _idle_aggressors()
    lines += ["xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n vss vss_rx coupled_coils",
              "xtermination rx_p rx_n vdd_rx vss_rx termination",
              "xclock_termination ckr_p ckr_n vdd_rx vss_rx termination",
              "",
              "* held nodes"]
    for index, (node, level) in enumerate(TRANSMIT_HOLDS):
        lines += [f"vhold{index} hold{index} vss dc {level}", f"rhold{index} hold{index} {node} {PIN_ON:g}"]
    stages = unique_stages(TRANSMIT_STAGES)
    lines += ["", "* stage pins, each released until its stage is measured"] + _pin_lines(stages, "vss")
    lines += ["", ".options noopiter rshunt=1e12"]
    return "\n".join(lines + _control(_stage_control(TRANSMIT_STAGES, env["vdd"], "vss")))


def receive_jitter_deck(env, netlist, code):
    """The strobe line at a code and the clock buffers on the receiving die, each stage in turn held at its
    switching point for .noise. The front end loads the clock buffers, with its inputs on a termination."""
    lines = _header(f"strobe line and clock buffer stage noise at strobe code {code}", env, netlist, [PACKAGE])
    lines += [""] + die_supplies(transmit=False)
    lines += ["", "* strobe clock standing still, through a pad and a kit buffer"]
    lines += padded_clock("clock", "ck", "dc 0", "board_vss_rx", "vdd_rx", "vss_rx")
    lines += ["",
              f"* strobe line at code {code}, clock buffers and front end",
              f"xstrobe ck {strobe_ties(code, 'vdd_rx', 'vss_rx')} ck_strobe vdd_rx vss_rx strobe_line",
              "xbuffers ck_strobe ck_even ck_odd rck0 rck90 rck180 rck270 vdd_rx vss_rx clock_buffers",
              "xtermination rx_p rx_n vdd_rx vss_rx termination",
              f"xfrontend rx_p rx_n ck_even ck_odd {_trim_nets([0, 0, 0, 0])} "
              f"{_codes(5, 5, 'vdd_rx', 'vss_rx')} nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend",
              "xload_nrz nrz vss_rx cparasitic c=10f",
              nrz_start()]
    stages = unique_stages(RECEIVE_STAGES)
    lines += ["", "* stage pins, each released until its stage is measured"] + _pin_lines(stages, "vss_rx")
    lines += ["", ".options noopiter rshunt=1e12"]
    return "\n".join(lines + _control(_stage_control(RECEIVE_STAGES, env["vdd_rx"], "vss_rx")))


# Comparator decks
def _comparator(trims, threshold):
    """One rx_frontend with its own trim for each comparator, loaded by the deserialiser and the calibration mux.

    threshold is a code or the names of the five threshold nets. The decisions come out on dec_set_even,
    dec_reset_even, dec_set_odd and dec_reset_odd.
    """
    if isinstance(threshold, int):
        threshold = _codes(threshold, 5, "vdd_rx", "vss_rx")
    decisions = " ".join(f"dec_{name}" for name in COMPARATOR_NAMES)
    lines = ["* front end, comparators 0 to 3 set and reset on ck_even, then set and reset on ck_odd",
             f"xfrontend rx_p rx_n ck_even ck_odd {_trim_nets(trims)} {threshold} nrz {decisions} "
             "vdd_rx vdd_rx vdd_rx vss_rx rx_frontend",
             "xwire_nrz nrz vss_rx cparasitic c=7.5f",
             nrz_start()]
    lines += [f"xwire_dec_{name} dec_{name} vss_rx cparasitic c=5f" for name in COMPARATOR_NAMES]
    return lines


def _driven_input(env, receive=None, transmit=None):
    """Both dies through their packages, the coils, and a test current across the receive coil or in the transmit coil.

    receive is a PWL of current into rx_p and out of rx_n, referred to vss_rx. transmit is a PWL of current
    through the transmit coil from tx_p to tx_n, with 10 kohm from each terminal to vss for its DC level.
    Every other transmit-side terminal is held at vss through 50 ohm, as an idle bridge's low sides hold it.
    """
    lines = die_supplies() + ["",
             "* coils",
             "xchannel tx_p tx_n rx_p rx_n ag1_p ag1_n ag2_p ag2_n ckt_p ckt_n ckr_p ckr_n vss vss_rx coupled_coils"]
    for terminal in ("ag1_p", "ag1_n", "ag2_p", "ag2_n", "ckt_p", "ckt_n"):
        lines.append(f"r{terminal} {terminal} vss 50")
    lines += ["rckr_p ckr_p vss_rx 50", "rckr_n ckr_n vss_rx 50"]
    if transmit is None:
        lines += ["rtx_p tx_p vss 50", "rtx_n tx_n vss 50"]
    else:
        lines += ["* test current in the transmit coil",
                  f"itransmit_p vss tx_p {_pwl(transmit)}",
                  f"itransmit_n tx_n vss {_pwl(transmit)}",
                  "rtx_p tx_p vss 10k",
                  "rtx_n tx_n vss 10k"]
    if receive is not None:
        lines += ["* test current across the receive coil",
                  f"ireceive_p vss_rx rx_p {_pwl(receive)}",
                  f"ireceive_n rx_n vss_rx {_pwl(receive)}"]
    return lines


def _comparator_clocks(delay):
    """A 625 MHz clock from the board through 50 ohm and a pad, a kit buffer and the clock buffers."""
    return (["* comparator clocks through a pad, a kit buffer and the clock buffers"]
            + padded_clock("clock", "ck", clock_wave("{vdd_rx}", delay, UI, 2 * UI), "board_vss_rx", "vdd_rx", "vss_rx")
            + ["xbuffers ck ck_even ck_odd rck0 rck90 rck180 rck270 vdd_rx vss_rx clock_buffers"])


# Comparators of rx_frontend in port order
COMPARATOR_NAMES = ("set_even", "reset_even", "set_odd", "reset_odd")

RAMP_COMPARATORS = (
    # name, polarity, clock, trim, threshold code of each half of the ramp (None: not read)
    ("set_even", +1, "ck_even", 0, (RAMP_THRESHOLDS[0], RAMP_THRESHOLDS[1])),
    ("reset_even", -1, "ck_even", 0, (RAMP_THRESHOLDS[0], RAMP_THRESHOLDS[1])),
    ("set_odd", +1, "ck_odd", RAMP_TRIM, (RAMP_THRESHOLDS[0], None)),
    ("reset_odd", -1, "ck_odd", 0x10 | RAMP_TRIM, (RAMP_THRESHOLDS[0], None)),
)


def ramp_half():
    """Length of each half of the ramp, which begins RAMP_SETTLE periods after RAMP_START."""
    return RAMP_CYCLES * 2 * UI


def ramp_bounds():
    """Start and end of the rising and the falling half, in that order."""
    rise = RAMP_START + RAMP_SETTLE * 2 * UI
    fall = rise + ramp_half() + RAMP_SETTLE * 2 * UI
    return (rise, rise + ramp_half()), (fall, fall + ramp_half())


def ramp_stop():
    return ramp_bounds()[1][1] + 2 * UI


def ramp_deck(env, netlist):
    """A slow input ramp up at threshold code 1 and down at code 7, one decision a comparator each clock period.

    The set and reset comparators of ck_even keep trim 0 and give the two thresholds; those of ck_odd carry
    +RAMP_TRIM and -RAMP_TRIM and give the trim step against them on the rising half. The threshold bits
    that differ between the codes change in the pause between the halves, through a 50 ps edge.
    """
    (rise_start, rise_end), (fall_start, fall_end) = ramp_bounds()
    current = RAMP_SPAN / COIL_OHMS
    points = [(0.0, -current), (rise_start, -current), (rise_end, current), (fall_start, current),
              (fall_end, -current)]
    change = rise_end + RAMP_SETTLE * UI
    lines = _header("comparator threshold and trim steps", env, netlist, [CHANNEL, PACKAGE])
    lines += [""] + _driven_input(env, receive=points) + [""] + _comparator_clocks(RAMP_START) + [""]
    lines += ["* threshold code, 1 then 7"]
    nets = []
    for bit, (first, second) in enumerate(zip(bits_of(RAMP_THRESHOLDS[0], 5), bits_of(RAMP_THRESHOLDS[1], 5))):
        if first == second:
            nets.append(tie(first, "vdd_rx", "vss_rx"))
            continue
        low, high = ("0", "{vdd_rx}") if second else ("{vdd_rx}", "0")
        lines.append(f"vthreshold{bit} threshold{bit} vss_rx pwl(0 {low} {change:.4e} {low} "
                     f"{change + 50e-12:.4e} {high})")
        nets.append(f"threshold{bit}")
    lines += [""] + _comparator([trim for _, _, _, trim, _ in RAMP_COMPARATORS], " ".join(nets))
    saved = ["v(rx_p)", "v(rx_n)", "v(ck_even)", "v(ck_odd)"]
    saved += [f"v(dec_{name})" for name in COMPARATOR_NAMES]
    body = [f"tran {PRINT_STEP:.3e} {ramp_stop():.4e} 0 {RAMP_MAX_STEP:.3e}", "write ramp.raw " + " ".join(saved)]
    options = ".options method=trap trtol=20"
    return "\n".join(lines + ["", ".save " + " ".join(saved), options] + _transient_control(body))


def vernier_delay(cycle):
    return VERNIER_FIRST + cycle * VERNIER_STEP


def vernier_stop():
    return VERNIER_START + (VERNIER_CYCLES + 1) * 2 * UI


VERNIER_COMPARATORS = (
    # name, polarity
    ("set_even", +1),
    ("reset_even", -1),
)


def vernier_current(clock_delay):
    """Transmit coil current whose slope flips sign at each input step, so the coil induces a square wave.

    The input rises VERNIER_STEP later each clock period across the even edge and falls half a period after, so
    the square's period is 2 UI + VERNIER_STEP and the current, centred on zero, stays bounded.
    """
    period = 2 * UI + VERNIER_STEP
    slope = VERNIER_LEVEL / MUTUAL
    first = VERNIER_START + clock_delay + VERNIER_FIRST
    rises = [first + cycle * period for cycle in range(-int(first // period), VERNIER_CYCLES + 2)]
    turns = sorted(rises + [rise + period / 2 for rise in rises])
    stop = vernier_stop()
    times = [0.0] + [when for when in turns if 0 < when < stop] + [stop]
    current = [0.0]
    for start, end in zip(times[:-1], times[1:]):
        middle = 0.5 * (start + end)
        rising = any(rise <= middle < rise + period / 2 for rise in rises)
        current.append(current[-1] + (slope if rising else -slope) * (end - start))
    centre = 0.5 * (max(current) + min(current))
    return [(when, value - centre) for when, value in zip(times, current)]


def vernier_deck(env, netlist, clock_delay):
    """An input step from -level to +level that comes VERNIER_STEP later each clock period across the even edge.

    clock_delay is the time from the clock source's edge to ck_even, from the ramp run. At threshold code 0
    a set comparator decides 1 while the step comes before its aperture centre, and a reset comparator
    while it comes after, so the cycle at which each decision changes gives the centre. The step comes from
    the transmit coil, as a received lobe does, and the bench reads its actual crossing on the comparator input.
    """
    lines = _header("comparator aperture", env, netlist, [CHANNEL, PACKAGE])
    lines += [""] + _driven_input(env, transmit=vernier_current(clock_delay)) + [""]
    lines += _comparator_clocks(VERNIER_START) + [""]
    lines += _comparator([0, 0, 0, 0], 0)
    saved = ["v(rx_p)", "v(rx_n)", "v(ck_even)", "v(xfrontend.set_even)"]
    saved += [f"v(dec_{name})" for name, _ in VERNIER_COMPARATORS]
    body = [f"tran {PRINT_STEP:.3e} {vernier_stop():.4e} 0 {VERNIER_MAX_STEP:.3e}",
            "write vernier.raw " + " ".join(saved)]
    options = ".options method=trap trtol=20"
    return "\n".join(lines + ["", ".save " + " ".join(saved), options] + _transient_control(body))


# Inner nodes of the front end
def frontend_node(netlist, instance, path):
    """Name of a node inside an rx_frontend instance, such as xcmp0.dp.

    The drawn front end comes in flat from its extraction, where signoff names a comparator's node xcmp0_dp;
    its schematic keeps the hierarchy.
    """
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+rx_frontend\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise ValueError(f"{netlist} has no rx_frontend subcircuit")
    hierarchical = re.search(r"^x\S*\s.*\sstrongarm\s*$", body.group(1), re.M | re.I) is not None
    return f"{instance}.{path}" if hierarchical else f"{instance}.{path.replace('.', '_')}"


# Small-signal deck
def small_signal_deck(env, netlist):
    """Transimpedance, termination and comparator noise, and the clock receiver's noise at its operating point.

    Copy v measures the transimpedance from each terminal of the victim tx coil and copy a from each terminal
    of the first aggressor coil. The driven coil's own bridge is removed and every other bridge holds its
    coil, as in the lane, and an ac current from the transmitting die's ground enters one terminal at a time, tx_p in the first .ac
    run and tx_n in the second. rshunt gives the floating coil its DC path. The comparators of copy v sit
    in reset, as they load the coil between decisions. Copy n holds its even clock where the tail and the
    precharge devices both conduct and the integrating nodes sit at INTEGRATING_LEVEL of the supply, so the
    input pair is in saturation as it is halfway through its aperture. It feeds its front end through a
    differential ac source for the gain to the integrating nodes.
    """
    lines = _header("transimpedance and noise", env, netlist, [CHANNEL, PACKAGE])
    lines += [""] + die_supplies()
    lines += ["vbias_even bias_even vss_rx 0"]
    for tag in ("v", "a", "n"):
        rx = f"{tag}rx"
        frontend_in = (f"{tag}fe_p {tag}fe_n" if tag == "n" else f"{rx}_p {rx}_n")
        clock_even = "bias_even" if tag == "n" else "vss_rx"
        lines += ["", f"* copy {tag}"]
        for coil, driven in (("tx", tag == "v"), ("ag1", tag == "a")):
            bridge = "bridge" if coil == "tx" else "ag1_bridge"
            if driven:
                lines += [f"i{coil}_p vss {tag}{coil}_p dc 0 ac 1",
                          f"i{coil}_n vss {tag}{coil}_n dc 0 ac 0"]
            else:
                lines.append(f"x{bridge}_{tag} vss vss vdd vdd vdd {tag}{coil}_p {tag}{coil}_n vdd vss hbridge")
        lines += [f"xag2_bridge_{tag} vss vss vdd vdd vdd {tag}ag2_p {tag}ag2_n vdd vss hbridge",
                  f"xclock_bridge_{tag} vss vss {tag}ckt_p {tag}ckt_n vdd vss clock_hbridge",
                  f"xchannel_{tag} {tag}tx_p {tag}tx_n {rx}_p {rx}_n {tag}ag1_p {tag}ag1_n {tag}ag2_p {tag}ag2_n "
                  f"{tag}ckt_p {tag}ckt_n {tag}ckr_p {tag}ckr_n vss vss_rx coupled_coils",
                  f"xclock_termination_{tag} {tag}ckr_p {tag}ckr_n vdd_rx vss_rx termination",
                  f"xclock_receiver_{tag} {tag}ckr_p {tag}ckr_n {tag}ck vdd_rx vss_rx clock_receiver",
                  f"xload_{tag}ck {tag}ck vss_rx cparasitic c=10f"]
        if tag == "n":
            lines += [f"vin_p {rx}_p nfe_p dc 0 ac 0.5", f"vin_n nfe_n {rx}_n dc 0 ac 0.5"]
        threshold = 0 if tag == "n" else 5
        lines += [f"xfrontend_{tag} {frontend_in} {clock_even} vss_rx {_trim_nets([0, 0, 0, 0])} "
                  f"{_codes(threshold, 5, 'vdd_rx', 'vss_rx')} {tag}nrz {tag}dec0 {tag}dec1 {tag}dec2 {tag}dec3 "
                  f"vdd_rx vdd_rx vdd_rx vss_rx rx_frontend",
                  f"xload_{tag}nrz {tag}nrz vss_rx cparasitic c=10f",
                  nrz_start(f"{tag}nrz")]
    sweep = f"dec {FREQUENCY_POINTS} {FREQUENCY_START:.3e} {FREQUENCY_STOP:.3e}"
    integrating_p = frontend_node(netlist, "xfrontend_n", "xcmp0.dp")
    integrating_n = frontend_node(netlist, "xfrontend_n", "xcmp0.dn")
    receiver = "xclock_receiver_v"
    target = INTEGRATING_LEVEL * env["vdd_rx"]
    body = [f"dc vbias_even 0 {env['vdd_rx']:.4g} {BIAS_COARSE:g}",
            f"meas dc coarse_clock when v({integrating_p})={target:.4g} fall=1",
            f"let bias_low = floor(coarse_clock / {BIAS_COARSE:g}) * {BIAS_COARSE:g} - {BIAS_COARSE:g}",
            f"let bias_high = bias_low + {3 * BIAS_COARSE:g}",
            f"dc vbias_even $&bias_low $&bias_high {BIAS_FINE:g}",
            f"meas dc integrating_clock when v({integrating_p})={target:.4g} fall=1",
            "set integrating_clock = \"$&integrating_clock\"",
            "alter vbias_even dc = $integrating_clock",
            "op",
            "echo integrating_clock $integrating_clock > bias.txt",
            f"echo integrating_nodes $&v({integrating_p}) $&v({integrating_n}) >> bias.txt",
            f"ac {sweep}",
            "set wr_singlescale",
            "wrdata ac_victim_tx_p.txt v(vrx_p)-v(vrx_n)",
            "wrdata ac_aggressor_tx_p.txt v(arx_p)-v(arx_n)",
            f"wrdata ac_integrating.txt v({integrating_p})-v({integrating_n}) v(nfe_p)-v(nfe_n)",
            "alter @itx_p[acmag] = 0",
            "alter @iag1_p[acmag] = 0",
            "alter @itx_n[acmag] = 1",
            "alter @iag1_n[acmag] = 1",
            f"ac {sweep}",
            "wrdata ac_victim_tx_n.txt v(vrx_p)-v(vrx_n)",
            "wrdata ac_aggressor_tx_n.txt v(arx_p)-v(arx_n)",
            f"noise v(vrx_p,vrx_n) vin_p {sweep}",
            "setplot previous",
            "wrdata noise_input.txt onoise_spectrum",
            f"noise v({integrating_p},{integrating_n}) vin_p {sweep}",
            "setplot previous",
            "wrdata noise_integrating.txt onoise_spectrum",
            f"noise v({receiver}.ap,{receiver}.tapn) vin_p {sweep}",
            "setplot previous",
            "wrdata noise_set_detector.txt onoise_spectrum",
            f"noise v({receiver}.an,{receiver}.tapp) vin_p {sweep}",
            "setplot previous",
            "wrdata noise_reset_detector.txt onoise_spectrum",
            "echo small_signal_done"]
    lines += ["", "* DC path of the coils whose bridge is removed", ".options rshunt=1e12"]
    return "\n".join(lines + _control(body))


# Strobe ring
RING_ENABLE_AT = 1e-9
# Rising edges dropped after enable, and the edges timed after them
RING_SETTLE_EDGES = 2
RING_CYCLES = 4
# Bound on the ring's period below each receive supply, a fifth above the schematic's period at slow and at
# typical. The high supply keeps typical's bound, so that typical process there fits too.
RING_PERIOD_BOUNDS = ((1.17, 8.0e-9), (float("inf"), 5.2e-9))
# Against a 5 ps step limit, a 20 ps limit lengthened the period by 16 ps at fast and a 10 ps limit by 3 ps.
RING_MAX_STEP = 10e-12
# Kit flip-flop whose clock input loads the ring, as the ring counter's flip-flops do
RING_LOAD_CELL = "sg13g2_dfrbp_1"


def ring_period_bound(env):
    return next(bound for supply, bound in RING_PERIOD_BOUNDS if env["vdd_rx"] < supply)


def ring_schedule(env):
    """Times at which the enable rises and falls, and the run's stop time.

    The ring runs its settling and timed edges plus one period of margin at its bound, then stops, so the run
    also shows that a low enable holds it.
    """
    bound = ring_period_bound(env)
    off = RING_ENABLE_AT + (RING_SETTLE_EDGES + RING_CYCLES + 1) * bound
    return RING_ENABLE_AT, off, off + 1.5 * bound


def ring_deck(env, netlist):
    """strobe_ring on the receiving die, enabled through a kit buffer, loaded by a kit flip-flop's clock input."""
    on, off, stop = ring_schedule(env)
    lines = _header("strobe ring period", env, netlist, [PACKAGE])
    lines += [""] + die_supplies(transmit=False)
    lines += ["",
              "* enable from the logic, through a kit buffer",
              f"vring_enable ring_enable_source vss_rx pwl(0 0 {on:.4e} 0 {on + EDGE:.4e} {{vdd_rx}} {off:.4e} {{vdd_rx}} "
              f"{off + EDGE:.4e} 0)",
              "xenable ring_enable ring_enable_source vdd_rx vss_rx sg13g2_buf_1",
              "",
              "* ring and a counter flip-flop toggling on it",
              "xring ring_enable ring vdd_rx vss_rx strobe_ring",
              f"xcounter count count_n ring count_n vdd_rx vdd_rx vss_rx {RING_LOAD_CELL}"]
    saved = ["v(ring)", "v(ring_enable)", "v(vss_rx)"]
    body = [f"tran {PRINT_STEP:.3e} {stop:.4e} 0 {RING_MAX_STEP:.3e}", "write ring.raw " + " ".join(saved)]
    return "\n".join(lines + ["", ".save " + " ".join(saved)] + _transient_control(body))
