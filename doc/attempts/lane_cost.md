# Lane simulation cost

The lane bench prints `cpu_s_per_bit`, the CPU seconds of its PRBS runs divided by the UIs they simulate, settling and latency margin included. It is a benchmark figure and gates nothing. The CI time budget of the echocoil lane architecture (section Verification) allows 2.5 s a bit or less, and the first lane cost 7.8 s at typical.

## Where the time goes

Every sg13_lv device is a PSP model evaluated at each Newton iteration of each time point, whether its inputs move or not, and device evaluation takes over 80% of a run (ngspice `rusage all`). The cost of a run is therefore close to the product of its devices and its Newton iterations.

| Block | Devices a copy, first lane | After attempt 1 | Copies in the lane |
|---|---|---|---|
| serialiser | 188 | 116 | 1 |
| pulse_generator and hbridge | 77 | not changed in this attempt | 4 (victim, two aggressors, forwarded clock) |
| rx_frontend (termination, four strongarm, nrz_latch) | 211 | not changed in this attempt | 1 |
| clock_receiver | 44 | 44 | 1 |
| strobe_line | 264 | 264 | 1 |
| clock_buffers | 60 | 60 | 1 |
| deserialiser | 280 | 116 | 1 |
| kit buffers on the bench inputs | 44 | 44 | |
| lane | 1401 | 1165 with the other blocks as in the first lane | |

The serialiser and deserialiser flip-flops were static master-slave cells of 20 and 24 devices, the latter with their own clock inverters. They are now clocked-inverter (C2MOS) flip-flops of 8 devices. In the deserialiser the opposite quarter-rate phase (ck180 for ck0, ck270 for ck90) serves as the inverted clock, so no flip-flop has a clock inverter of its own, and the four output flip-flops add a static inverter to drive the port. The calibration select became a tree of pass gates on static selects. The strobe line keeps its 264 devices, because its 63 loads need two switches each and its row and column decode is already the smallest static decode of two 3-bit thermometers.

The time points follow the maximum step. In a typical PRBS run under trapezoidal integration with trtol 20 about two thirds of the steps sit at the 20 ps limit, which gives 54 time points a UI, with 4.1 Newton iterations a point and 83% of the time in device load. A 50 ps limit cut the iterations by a fifth in the first 10 ns of the placement run, but moved the rebuilt clock by up to 23 ps and the strobe edges by up to 46 ps against a converged run, so the limit stays at 20 ps.

## Integration

The first lane ran gear integration at reltol 1e-3 with a 20 ps step limit. The comparison below is the typical placement deck (strobe code 0, the final blocks) run to 24 ns three ways, with a converged run (gear, reltol 1e-4, 5 ps step limit) as the reference, over the edges and lobes from 16 to 24 ns. The placement figures are the lane bench's own procedure applied to each run.

| Figure | gear, reltol 1e-3 (first lane) | trapezoidal, reltol 1e-3, trtol 20 | converged run |
|---|---|---|---|
| Newton iterations (24 ns) | 12202 | 6537 | 25538 |
| Time points (rejected) | 3191 (800) | 1609 (27) | 7262 (1170) |
| Rebuilt clock (ck) edges, worst shift from the converged run | 4.7 ps | 4.7 ps | |
| Strobe edges (ck_even), worst shift from the converged run | 16.3 ps | 11.6 ps | |
| Lobe extremes over 30 mV, worst difference | 3.8 mV | 3.0 mV | largest lobe 123.9 mV |
| Supply charge, all blocks | -0.05% | -0.07% | |
| Placement main lobe | 111.97 mV | 112.12 mV | 112.90 mV |
| Placement strobe move and code | 480.1 ps, code 21 | 482.6 ps, code 21 | 489.8 ps, code 21 |

Against the gear run itself the trapezoidal run moves the strobe edges by up to 5.7 ps and the rebuilt clock by up to 2.1 ps, the lobe extremes by up to 1.6 mV (1.3%) and the supply charge by 0.02% (0.9% in the worst block). The strobe edges therefore do not match the gear run within 1 ps, but the gear run is itself 16 ps from the converged one. The trapezoidal run is nearer to it on the strobe edges, the lobes and the placement, equal on the rebuilt clock and 0.02% further on the total supply charge, at 54% of the Newton iterations. Most of the strobe-edge error is a fixed offset in the strobe line's delay: run alone at codes 0, 16, 32, 48 and 63, the line of attempt 2 of the strobe step came out 6.1, 5.0, 4.3, 3.8 and 2.3 ps late against a converged run, the most at code 0 where 63 of its load plates float. The lane measures its strobe table with the same integration, so the offset largely cancels in the chosen code. The trapezoidal setting is kept.

A whole typical PRBS run (the first of the three, 100 ns, strobe code 21, threshold code 9) was repeated under gear with everything else the same. The 100 received bits were identical, and the gear run took 53642 Newton iterations against 27910. Over the run the gear strobe edges came 5.4 ps later on average (9.0 ps at worst), the rebuilt clock moved by 2.9 ps at worst, the 185 lobe extremes over 30 mV differed by 2.8 mV at worst (largest lobe 128.6 mV), and the data-path charge over the 85 compared bits by 0.20% (0.46% in the worst block). The runs are `signoff sim signoff/echocoil.toml lane --corner typical` and its first PRBS deck with `.options method=gear reltol=1e-3`.

In the first 10 ns of the placement run (the first lane's blocks), loosening the Newton tolerances (abstol 1e-10, vntol 1e-5) saved under 2% of the iterations. With a 50 ps step limit, raising reltol to 2e-3 or trtol to 40 cut the iterations by a further fifth but moved the strobe edges by up to 56 ps from the gear run, and gear with trtol 20 rejected a quarter of its points and needed more iterations than the trapezoidal run, so none of them is used.

## Segments

Each PRBS run settles for 20 ns and carries 12 ns of latency margin on top of its compared bits, and each run pays them again. One run of 254 bits a corner (235 ns) simulates 12% fewer UIs than two runs of 127 bits (134 ns each) and 22% fewer than three of 85 (100 ns each), at a longer wall time of the bench. CI is held by its CPU time more than by its wall time, so the bench runs one, and `--segments` runs more side by side, each starting 64 bits further on the sequence. The bench checks that the compared bits hold all 127 seven-bit PRBS7 patterns.

## Attempts

| Attempt | Change | cpu_s_per_bit | PRBS7 result | Wall time of the bench | Run |
|---|---|---|---|---|---|
| 0 | first lane: gear, 1401 devices, two runs of 127 bits | 7.8 at typical | 0 errors in 254 bits | 27 min | CI run of commit ad34013 |
| 1 | clocked-inverter flip-flops and a pass-gate select (1165 devices), trapezoidal integration with trtol 20 and rshunt, three runs of 85 bits | 4.11 at typical, 4.67 at fast | 0 errors in 255 bits at each, all 127 patterns | 13 min at typical, 18 min at fast | `signoff sim signoff/echocoil.toml lane --corner typical` and `signoff sim signoff/echocoil.toml lane --corner fast` |
| 2 | strobe line with one switch a segment and one StrongARM dummy (985 devices), data sources with no breakpoint, operating point by a held transient, one run of 254 bits | 3.41 at typical, 3.20 at slow, 3.53 at fast | 0 errors in 254 bits at each, all 127 patterns | 23 min for the three corners side by side, 17.5 min of it the PRBS run at fast | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast`, the three corners alone on the machine |
| 3 | aggressor coils driven with the transistor transmitter's recorded terminal voltages instead of two aggressor transmitters, the nibble without kit buffers, and the forwarded clock's own bridge (`clock_hbridge`, 13 transistors against 51): 817 devices | 2.257 at typical, 2.124 at slow, 2.430 at fast | 0 errors in 254 bits at each, all 127 patterns | 666, 627 and 716 s for the PRBS runs, side by side | CI run of commit c06a91e |

After attempt 2 the figure was still above the 2.5 s aim (section Second attempt). Attempt 3 (section Third attempt) brings the typical lane under it in the CI run. Both runs of attempt 1 shared the machine with other simulations (load average 5 to 15 on 8 cores). In an earlier typical run of the same blocks without rshunt (4.33 s a bit, 0 errors) a Newton iteration cost 16.6 us a device, against 13.5 us in a run of the first lane's deck on a lighter load, so the CPU seconds of attempt 1 are inflated by up to a quarter. Counted by Newton iterations and devices, which do not depend on the load, attempt 1 does 0.54 of gear's iterations on 0.83 of the first lane's devices, which puts it near 3.5 s a bit under the first lane's conditions. The typical run carried a 108.9 mV main lobe and chose strobe code 21 and threshold code 11, with an energy of 3.64 pJ/bit. The fast run carried 153.1 mV, chose codes 3 and 16 and gave 4.64 pJ/bit. Both include the transmitter and front-end changes made in the same tree at the time, which raised the bridge's power.

The rest of the cost is in blocks whose size is set by their function here: the four transmitters (308 devices), the front end (211) and the strobe line (264). The step limit is held at 20 ps by the clock receiver and the strobe line, whose edges moved most with a longer step. A strobe line whose off loads sit at a defined potential, with no floating plate, would remove the largest timing error of the simulation and let a longer step limit be tried.

## Second attempt

The comparisons below are the first 40 ns of the typical PRBS deck of the CI run of commit b107ad1 (strobe code 21), each against a converged run of the same deck (gear, reltol 1e-4, 5 ps step limit) over the edges from 8 to 39 ns. Newton iterations do not depend on the machine's load; CPU seconds of runs made side by side are compared only with each other.

| Change | Newton iterations | Worst shift from the converged run: rebuilt clock, strobe edges | Kept |
|---|---|---|---|
| the lane as in attempt 1 (20 ps step limit) | 11105 | 4.1 ps, 10.0 ps | |
| 30 ps step limit | 9168 | 10.3 ps, 26.2 ps | no |
| 40 ps step limit | 9125 | 17.2 ps, 39.1 ps | no |
| trtol 10 and a 30 ps step limit | 11692 | 5.5 ps, 14.6 ps | no |
| trtol 7 and a 40 ps step limit | 14161 | 5.8 ps, 16.6 ps | no |
| reltol 2e-3 | 10513 | 4.8 ps, 11.1 ps | no, and it lost the operating point with the new strobe line |
| every source a function of time, with no breakpoint | 9134 | 6.9 ps, 15.1 ps | no |
| the data sources (nibble and aggressors) a function of time, the clocks pulse sources | 10139 | 4.3 ps, 10.1 ps | yes |

A PWL or pulse source sets a breakpoint at each corner of its ramps, where ngspice takes a point, drops to first order and cuts its step to a tenth. The data sources' corners fall between the clock edges, so they added points of their own without making any edge more accurate. The clocks' breakpoints do hold the rebuilt clock and the strobe edges, so the clocks keep their pulse sources. Smooth clocks with no corner (a tanh of a sine with the same 10 to 90% edge, on the new strobe line over the first 16 ns) took 7% fewer iterations than pulse clocks but ended 5.5 ps and 13.8 ps from their own converged run on the rebuilt clock and the strobe edges, against 4.1 ps and 9.6 ps, so they are not used either. `.options bypass=1` left the iterations and the time unchanged, since the kit's transistors are OSDI devices, and the KLU solver could save at most the matrix factor time, 6% of the run.

The strobe line with one switch a segment and its thermometer decode in the logic (see the strobe step attempts) has 99 transistors against 264, and the lane 1001 against 1165. Run side by side over the first 16 ns of the same deck, it took the same Newton iterations (4245 against 4248) at 86% of the CPU time. The StrongARM's five dummy devices, which balance the threshold bank's junctions on the other integrating node, became one device with their summed width, junction area and perimeter, 16 devices fewer in the lane. With the floating plates of the new line, plain Newton, gmin and source stepping found or missed the lane's operating point depending on reltol and the integration method, so the lane now takes its operating point from a 4 ns transient with every source held at its start value (`optran`), which found it in each of the three decks tried.

Attempt 2 runs 47 to 48 time points a UI (55 in attempt 1) at 4.0 to 4.6 Newton iterations a point, and a Newton iteration costs about 16 us a device, as in attempt 1. The iterations a UI fell by a tenth and the devices by a seventh, which leaves the typical lane at 3.41 s a bit, against 3.95 s in the CI run of commit b107ad1. The rest of the way to 2.5 s would take a third fewer device evaluations a UI. The step limit and the tolerances cannot give it within the accuracy that the strobe and the window agreement need (the table above), and the blocks that are left are the lane itself: four transmitters of 77 devices, the front end (about 210), serialiser and deserialiser (116 each), the strobe line (99), clock buffers (60) and clock receiver (about 55).

## Third attempt

The two aggressor transmitters (two pulse generators, two bridges and their kit buffers, 174 transistors) and the four kit buffers of the nibble (16) left the lane, which now has 855 transistors against 1045. Each aggressor coil is driven at both terminals by a source that follows the voltage that the code-7 transmitter puts on its coil terminals after one isolated edge at the lane's width code, recorded in the bench's own pulse run at its corner (`terminal_records` in `benches/lane.py`), with one record placed at each transition of the aggressor's PRBS7 stream (`aggressor_drive`) and thinned to the corners that keep it within 2 mV (about 6000 a terminal over 235 ns). A voltage at the terminals keeps the coil's DC path to ground that the idle bridge's low sides give it. `make aggressor-replay` runs one aggressor coil alone on the channel at each corner of a lane run, first with the transistor transmitter and then with the replay at the same input edges: at slow (the lane run of attempt 3's tree before the kit buffers of the phases came back, whose pulse runs are the same) the peak crosstalk at the victim's comparator input was 3.72 mV from the transistors and 3.62 mV from the replay, at most 0.59 mV apart.

The quarter-rate phases keep their kit buffers. Without them, driven by 60 ps ramps, the serialiser's rising output edges came 6 to 13 ps earlier against its falling ones (by the mean edge time in each of the four bit windows, over the typical and slow runs), and the lane's folded eye at slow fell from 270.9 to 256.5 ps. The nibble reaches only the capture flip-flops on ck270, more than 1 ns after its edges, so it needs no driver.

The forwarded clock's bridge had carried the data bridge's steps 1 and 2 and its low-side helper as minimum devices that stay off, and its strength decode, at full strength: it is now `clock_hbridge`, step 0 and the low sides at the clock's sizes with the three unit rails merged, 13 transistors against 51 (failure note "hbridge: the clock setting's unused steps left out with .if came back at the data sizes"). The lane has 817 transistors against 1045.

The Newton iterations a UI are unchanged (4.0 to 4.6 a point, 47 to 48 points a UI), so the saving is the devices: 22% fewer. In the same conditions as attempt 2 (three corners side by side) the typical lane took 2.44 s a bit in the first run of the aggressor change (phases without buffers, with other simulations beside it during its model stage), 2.39 s in the second (phases through kit buffers) and 2.54 s in the CI run of commit 020e043 on the same circuits; with the clock bridge it took 2.26 s in the CI run of commit c06a91e. The fast lane took 2.55 s and then 2.92 s a bit for Newton iterations 0.5% apart (63778 and 64122), so the CPU time of a Newton iteration moved by 15% between two runs on this machine, which is the resolution of the figure. The figures of the second run against the lane of the CI run of commit 13c6354: main lobe 113.37, 76.25 and 156.02 mV (113.49, 76.10, 155.97), folded eye 265.0, 264.2 and 236.2 ps (264.7, 270.9, 236.5), window_error_pct 6.24, 3.15 and 1.43 (6.11, 2.69, 1.10), energy 4.503 pJ/bit at typical (4.503). The aggressors now launch one kit-buffer delay earlier against the victim, and the model's prediction of the same runs moved with the lane (272.5 against 278.2 ps at slow).

`make aggressor-replay` on the lane benches of the CI run of commit c06a91e gave a peak crosstalk of 4.34, 3.72 and 4.65 mV from the transistor transmitter and 4.21, 3.62 and 4.54 mV from the replay at typical, slow and fast, at most 0.75 mV apart at any instant: the replay carries about 3% less crosstalk at its peak than the transistors.
