# Strobe step at the slow corner

The specification allows a strobe step of at most 50 ps at the slow corner. The row itself belongs to the model bench, which is not built yet, so each attempt below is measured on the block bench `strobe_delay` (schematic, strobe_line alone with an inverter load).

| Attempt | Change | Largest step at slow | Run |
|---|---|---|---|
| 1 | 16 inverter stages, 64 thermometer-decoded gate loads, each with its own mux and inverter (608 transistors) | not measured; 23.0 ps at typical | `signoff sim signoff/echocoil.toml strobe_delay --corner typical` |
| 2 | 18 inverters, 63 cap_cmim loads on a row and column decode (264 transistors), columns reversed on odd rows | 55.6 ps (mean step 37 ps; the limit is broken only at carries out of odd rows) | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |
| 3 | as attempt 2, with the last segment of rows 1 to 6 cut from 4.3 to 2.5 fF (cap_cmim 1.3 by 1.3 um) | 43.3 ps, met (mean step 36.8 ps, smallest 29.4 ps) | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |
| 4 | 18 inverters and 63 cap_cmim loads, each on its own nmos switch to vss and driven by the logic's registered thermometer code (99 transistors, no decode), with the first three odd-node plates of each row cut to 3.7, 4.0 and 4.2 fF | 42.58 ps, met (model bench, all 64 codes) | `signoff sim signoff/echocoil.toml model --corner slow` |

Two intermediate runs at slow cut the last segment of rows 1, 3 and 5 only, and then of rows 2, 4 and 6 only. In each, the three carries whose segment was cut (out of codes 15, 23, 31, 39, 47 and 55) came to 37 to 40 ps, and the three left at 4.3 fF came to 52 to 56 ps, about half a step over the mean, while the carry out of row 0, which has no row line, measured 43 ps. The excess therefore belongs to each carry alone, and cutting all six segments takes it out. The largest step at slow is now the carry out of row 0. Each step still switches one load, and the delay rises at every code at all three corners.

| Corner | Largest step | Smallest step | Range | Run |
|---|---|---|---|---|
| slow | 43.3 ps (code 7 to 8) | 29.4 ps | 2318 ps | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |
| typical | 28.5 ps | 17.3 ps | 1440.5 ps | `signoff sim signoff/echocoil.toml strobe_delay --corner typical` |
| fast | 18.6 ps | 10.5 ps | 893.1 ps | `signoff sim signoff/echocoil.toml strobe_delay --corner fast` |

The fast range still meets the specification's 800 ps but falls short of the 1040 ps design target. Runs with only three of the six segments cut gave 915 ps, so each group of three cut segments costs about 22 ps of range.

A variant that split each row line in two and left it floating in unreached rows, to take out the plates that a low line half-loads, made the delay fall at the end of every row and was dropped (failure note "strobe_line: floating split row lines made the delay fall within a row").

## Thermometer line

Attempt 4 moves the decode into the logic (`strobe_thermometer` in `lane_logic`), which drives the line's 63 segment inputs `on1` to `on63` from flip-flops. Segment k loads the line while the code is k or more, so each code step switches exactly one plate and the line is monotonic by construction. With all plates at 4.3 fF the largest step at slow was 48.5 ps, set by the first segments on the odd node of each row (failure note "strobe_line: larger steps at the first segments on a node"), and cutting those three plates brought it to 42.58 ps. The stage pmos went from 0.9 to 1.0 um and the driver pmos from 1.6 to 2.4 um to hold the rise and fall delays together (failure note "strobe_line: rise and fall delay parted with code").

| Corner | Largest step | Range | Largest rise and fall difference | Run |
|---|---|---|---|---|
| slow | 42.58 ps | 2392.18 ps | 6.0 ps | `signoff sim signoff/echocoil.toml model --corner slow` |
| typical | 26.18 ps | 1503.74 ps | 4.0 ps | `signoff sim signoff/echocoil.toml model --corner typical` |
| fast | 16.44 ps | 935.86 ps | 2.7 ps | `signoff sim signoff/echocoil.toml model --corner fast` |

The step and range are the model bench's figures, and the rise and fall difference is the largest over the 64 codes of the delays that those runs measured (swept_delays on the runs' raw files). At slow the bench printed its step and range and then stopped when the logic's training timed out (failure note "lane_logic: threshold step timed out at slow, one probe short"), so sign-off reads the slow rows as not measured until the training is fixed. The smallest step is 29.1, 19.3 and 11.6 ps, so the delay rises at every code. After the clock buffers, the even and odd strobes of the rx_clocking bench at code 32 lie 11.9, 13.3 and 9.4 ps from one UI apart at slow, typical and fast (`signoff sim signoff/echocoil.toml rx_clocking --corner CORNER`), against 8.7, 4.5 and 0.4 ps with the decoded line, within the 20 ps budget. The fast range meets the specification's 800 ps and stays 104 ps short of the 1040 ps design target, and the slow step is 2.6 ps over the 40 ps design target. A larger plate would buy range at fast for step at slow in about the ratio of the two corners' mean steps (2.6).
