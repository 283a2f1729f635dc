# Strobe step at the slow corner

The specification allows a strobe step of at most 50 ps at the slow corner. The row itself belongs to the model bench, which is not built yet, so each attempt below is measured on the block bench `strobe_delay` (schematic, strobe_line alone with an inverter load).

| Attempt | Change | Largest step at slow | Run |
|---|---|---|---|
| 1 | 16 inverter stages, 64 thermometer-decoded gate loads, each with its own mux and inverter (608 transistors) | not measured; 23.0 ps at typical | `signoff sim signoff/echocoil.toml strobe_delay --corner typical` |
| 2 | 18 inverters, 63 cap_cmim loads on a row and column decode (264 transistors), columns reversed on odd rows | 55.6 ps (mean step 37 ps; the limit is broken only at carries out of odd rows) | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |
| 3 | as attempt 2, with the last segment of rows 1 to 6 cut from 4.3 to 2.5 fF (cap_cmim 1.3 by 1.3 um) | 43.3 ps, met (mean step 36.8 ps, smallest 29.4 ps) | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |

Two intermediate runs at slow cut the last segment of rows 1, 3 and 5 only, and then of rows 2, 4 and 6 only. In each, the three carries whose segment was cut (out of codes 15, 23, 31, 39, 47 and 55) came to 37 to 40 ps, and the three left at 4.3 fF came to 52 to 56 ps, about half a step over the mean, while the carry out of row 0, which has no row line, measured 43 ps. The excess therefore belongs to each carry alone, and cutting all six segments takes it out. The largest step at slow is now the carry out of row 0. Each step still switches one load, and the delay rises at every code at all three corners.

| Corner | Largest step | Smallest step | Range | Run |
|---|---|---|---|---|
| slow | 43.3 ps (code 7 to 8) | 29.4 ps | 2318 ps | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |
| typical | 28.5 ps | 17.3 ps | 1440.5 ps | `signoff sim signoff/echocoil.toml strobe_delay --corner typical` |
| fast | 18.6 ps | 10.5 ps | 893.1 ps | `signoff sim signoff/echocoil.toml strobe_delay --corner fast` |

The fast range still meets the specification's 800 ps but falls short of the 1040 ps design target. Runs with only three of the six segments cut gave 915 ps, so each group of three cut segments costs about 22 ps of range.

A variant that split each row line in two and left it floating in unreached rows, to take out the plates that a low line half-loads, made the delay fall at the end of every row and was dropped (failure note "strobe_line: floating split row lines made the delay fall within a row").
