# Bench cost

CI runs the three corners side by side on 8 cores and should stay under 200 CPU minutes in all. The model bench runs six times in CI (as itself and inside the lane bench, which repeats its work, at three corners each), and the offset bench twice (as itself and under the crossed-trim fault), so with the lane's own PRBS runs and the flow these are the largest items. Each keeps its procedure and its figures, so only the way ngspice is driven changed, except where a section says otherwise.

## Offset bench

Each sample runs eleven decisions of the four comparators at once: the sign, four magnitude bits and six bisections of the input. A decision is one transient from the precharged operating point to a read after the clock edge, at the 10 ps step limit.

| Attempt | Change | Figures against attempt 0 | CPU a sample | Run |
|---|---|---|---|---|
| 0 | alterparam and reset before every decision, read 900 ps after the clock edge | | 31.3 s at typical sample 1; 28.8, 20.4 and 33.2 s at typical, slow and fast over 3 samples | `signoff sim signoff/echocoil.toml offset --corner CORNER --samples 3` |
| 1 | trim and input sources set by alter, 20 ps step limit, gmin stepping from the start | within 0.5 mV at typical and slow, but one trim bit changed at fast (residual 0.75 mV against 2.25 mV) | 11.0, 9.2 and 13.2 s | as above, rejected |
| 2 | as attempt 1 at the 10 ps step limit | the same codes and flip points in all nine samples (3 a corner) | 14.2, 16.5 and 15.9 s | as above |
| 3 | as attempt 2, clock edge at 20 ps instead of 100 ps and the read 800 ps after it | the same codes and flip points in all nine samples | 16.7 s at typical sample 1; 14.1, 15.0 and 18.1 s at typical, slow and fast over 3 samples | as above |

Only the two runs of typical sample 1 went one after the other on the same load, so attempt 3 costs about half of attempt 0. A reset parsed and expanded the netlist again, 1.7 s of each decision, and a decision's operating point took 206 Newton iterations, because plain Newton never converges from the precharged start and gave up after 100 before gmin stepping began. `.option noopiter` cuts the operating point to 71 iterations. The transient is now the cost (320 of the 390 iterations a decision, 101 time points). A 20 ps step limit halves it, but at fast it moved a comparator's flip point at trim code 0x11 by more than 0.75 mV, so the limit stays at 10 ps and a sample costs about 15 CPU seconds. Decisions resolved within 680 ps of the clock edge in these runs.

With the trim-sign fault applied, the deck finds every comparator at the edge of the search (15.75 mV at two samples at typical), so the row still fails.

## Strobe runs of the model bench

Each code gets its own transient from the operating point, because the line's plates settle slowly from their charge: in one continuous run with the codes stepped by PWL, the delay of code 0 after code 63 was still 4 ps (rising) and 14 ps (falling) off the fresh run two periods after the change at slow. The measurement pairs the third and fourth rising edges and the second and third falling ones, so a run must last until the fourth rising clock edge has passed through the line.

| Attempt | Change | Figures | Time points, 64 codes | CPU | Run |
|---|---|---|---|---|---|
| 0 | every code runs as long as code 63 needs (9.5 ns at slow, 8.5 ns at typical and fast) | step 28.037, 43.547 and 17.533 ps, range 1444.721, 2317.216 and 899.122 ps at typical, slow and fast | 59264, 66048 and 59264 | 62.7 s for codes 0, 21, 42 and 63 at slow | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast`, its model stage |
| 1 | a 20 ps step limit | delays moved by 3 to 10 ps at codes 0, 31 and 63, rejected | about 55% of attempt 0 | | the strobe deck at codes 0, 31 and 63 |
| 2 | each code stops 0.4 ns after a straight-line bound on its last paired edge, gmin stepping from the start | the same step and range, and every entry of the delay table within 1e-7 ps, at each corner | 51545, 57902 and 47413 | 56.1 s for codes 0, 21, 42 and 63 at slow, side by side with attempt 0; 775, 816 and 744 s for all 64 codes at typical, slow and fast | the strobe jobs of the model bench, run alone at each corner |

Up to its stop a run of attempt 2 takes exactly the steps of attempt 0, because the first step and the step limit do not depend on the stop time, so the measured edges are the same. The saving is 11% to 20%, and the rest is set by the 10 ps step limit and the settling edges that the measurement needs.

## Strobe runs in pairs of codes

The thermometer-driven strobe line (attempt 4 of the strobe step attempts) has 99 transistors instead of 264, and its runs no longer start every code from the operating point. A run starts at one code and holds it until its two measured clock edges, one rising and one falling, have left the line by the straight-line delay bound of attempt 2. It then switches the next segment on with a 60 ps PWL edge and measures that code from the first clock edge 0.2 ns after the edge ends. No measured edge is ever inside the line while a segment switches. The measurement fails if one was, or if an output pulse or gap differs from half a period by more than a quarter period, which a swallowed or extra edge would leave.

Each run was compared with fresh runs of the same line at the same corner, measured as attempt 2 measures them (mean of the third and fourth rising and of the second and third falling edges), at codes 0, 1, 7, 8, 15, 16, 17, 31, 32, 33, 47, 48, 62 and 63.

| Attempt | Change | Worst difference from the fresh runs at slow, typical and fast | CPU for 64 codes at slow, typical and fast | Run |
|---|---|---|---|---|
| 3 | every code from the operating point, as in attempt 2, on the thermometer line | | 361, 357 and 238 s (14 codes timed, scaled to 64) | the fresh runs of the comparison, 7 codes a deck |
| 4 | runs of 16 codes, one a deck | 2.13 ps (code 15, rising edge), 0.79 ps and 0.39 ps, rejected | 193, 164 and 150 s | four decks a corner |
| 5 | runs of 2 codes, eight of them in each of the bench's four decks | 0.86 ps (code 1, falling edge), 0.28 ps and 0.13 ps | 245, 208 and 198 s | the strobe decks of `signoff sim signoff/echocoil.toml model --corner CORNER`, timed again outside the bench, three decks at a time |

The plates of the segments that are off float. On the nodes that are high at the operating point, the first falling edge pulls them below ground, and they settle back over about 100 ns. A fresh run measures its edges within 6 ns of the operating point, so the later codes of a long run, whose plates have settled further, came out faster on rising edges and slower on falling ones. At slow, rising edges differed by 0.84 ps after one step and by 2.1 ps after fifteen. Codes 62 and 63, with one plate off or none, agree within 0.01 ps at every corner. Runs of two codes keep every compared delay within 1 ps, and runs of 16 do not, so the bench runs pairs. Their step and range are within 0.1 ps of the 16-code runs at every corner.

The decoded line's four decks at typical took 676 s when timed in the same batch as attempt 5, against the 788 s of attempt 2. The step limit stays at 10 ps.

## Block runs of the model bench

Besides its strobe runs, the model bench runs five decks at each corner: the pulse deck (four width codes), the forwarded clock path, the threshold and trim ramp, the aperture vernier and the small-signal deck. At typical they cost 742 CPU s on an idle machine: 106 and 116 s for the two pulse jobs, 180 s for the clock path, 204 s for the ramp, 82 s for the vernier and 54 s for the small-signal deck. `rusage all` shows every transient held at its step limit. The pulse, clock-path and vernier runs took a point every 4.6 to 4.8 ps against a 5 ps limit and the ramp one every 9.3 ps against 10 ps, at about three Newton iterations a point, with nine tenths of the time in device load. The integration method and trtol therefore change little, and the cost falls only with the step limit, the length of a run and the cycles it spends. The small-signal deck spent most of its time in a 2 mV DC sweep of the even clock across the whole supply, which only finds the bias at which the integrating nodes sit at 0.8 of the supply.

Each change was run against the present decks on the same netlist and the same strobe table, and compared entry by entry in figures.json and in the printed figures. It was accepted with the main lobe within 0.5 mV, the threshold and trim steps within 2%, the aperture centre and the clock path's sampling times within 2 ps, the noise figures within 2% and the same trained codes. The single-deck runs are the decks of attempt 0 with the change made, run alone with `ngspice -b`.

| Attempt | Change | Figures against attempt 0 | CPU a deck | Run |
|---|---|---|---|---|
| 0 | present decks | | 106 + 116, 180, 204, 82 and 54 s at typical (742 s); 112 + 116, 179, 191, 93 and 48 s at slow (738 s) | `signoff sim signoff/echocoil.toml model --corner typical` on an idle machine; the slow decks two side by side |
| 1 | pulse deck at a 10 ps step limit | main lobes within 0.10 mV at codes 0 and 1 at slow, coil current within 0.09 mA of 7.7 mA | 48 s against 112 s (two codes) | slow pulse deck alone |
| 2 | clock path under trapezoidal integration (reltol 1e-3, trtol 20) at a 10 ps step limit, stopped at 12.8 ns instead of 16 ns | sampling times at strobe code 0 within 0.4 ps, lobe detector slopes within 0.4% at slow | 78 s against 179 s | slow clock-path deck alone |
| 3 | as attempt 2 at a 20 ps step limit, rejected | sampling times at strobe code 0 later by 12 and 10 ps at fast | 67 s | fast clock-path deck alone |
| 4 | ramp at a 20 ps step limit, rejected | every flip on the same ramp step at slow. At fast the high threshold's set comparator flipped one step lower (threshold step 1.2% smaller, zero-code threshold 6.7% higher), and the ramp's clock delay moved by 3.4 ps, which moved the vernier's centre by 2.8 ps. The trained strobe and threshold codes changed from 5 and 11 to 57 and 12. | 101 s against 191 s at slow | slow ramp deck alone, then the five decks at each corner |
| 5 | ramp at 15 and at 12.5 ps step limits, rejected | the same flip one step lower at fast, threshold step 1.7% and 1.9% smaller | 98 and 129 s at fast | fast ramp deck alone |
| 6 | ramp at a 5 ps step limit, a check on attempt 0 | every flip on the same step as at 10 ps at fast, threshold step within 0.3% and trim step within 0.2% | 244 s at fast | fast ramp deck alone |
| 7 | ramp over two copies of the input on the same clock buffers, each comparator on the copy that holds its flip, 36 periods instead of 61, rejected | flip levels moved by up to 1.9 mV at fast, trim step 6.3% larger, threshold step 2.7% larger | 121 s at fast | fast ramp deck alone |
| 8 | vernier at a 10 ps step limit | aperture centre within 0.12 ps at slow and 0.6 ps at fast | 51 s against 93 s at slow | vernier deck alone |
| 9 | vernier at a 20 ps step limit, not used | aperture centre within 0.03 ps at fast but 1.0 ps at typical | 37 s at typical | vernier deck alone |
| 10 | integrating bias found on a 20 mV sweep, then on a 2 mV sweep over three coarse steps around its crossing | the same bias, noise and transimpedance in every printed digit at slow | 37 s against 48 s | slow small-signal deck alone |
| 11 | attempts 1, 2, 8 and 10, the vernier's 24 cycles from 15 ps instead of 40 from -40 ps, the four width codes in one pulse job, and the ramp of attempt 0 | the table below | pulse 112, 117 and 120 s, clock path 79, 67 and 69 s, vernier 28, 24 and 20 s, small-signal 27, 32 and 40 s at typical, slow and fast | the four changed decks at each corner, one at a time beside another corner's, with the ramp run of attempt 0 |

The ramp runs exactly as in attempt 0, so attempt 11 keeps its threshold and trim steps, and its vernier steps on the same grid, which is anchored on the ramp's clock delay.

| Figure, attempt 11 against attempt 0 | typical | slow | fast | Acceptance |
|---|---|---|---|---|
| Main lobe, worst width code | +0.19 mV | +0.09 mV | +0.17 mV | 0.5 mV |
| pulse_peak_mv | 110.48 to 110.59 | 74.54 to 74.62 | 147.80 to 147.70 | |
| Threshold and trim steps | the same | the same | the same | 2% |
| Aperture centre | -0.26 ps | +0.12 ps | -0.59 ps | 2 ps |
| Sampling times at strobe code 0 | 0.16 ps | 0.50 ps | 0.21 ps | 2 ps |
| Noise sigma | the same | the same | the same | 2% |
| tau_j | +1.3% | +0.3% | +0.6% | 2% |
| window_ui | 0.1983 to 0.1971 | 0.0979 to 0.0976 | 0.2548 to 0.2544 | |
| window_misaligned_ui | 0.2111 to 0.2102 | 0.0593, the same | 0.2471 to 0.2467 | |
| training_us | 37.267, the same | 24.429, the same | 40.762, the same | |
| Trained strobe, threshold and width codes | 21, 11, 2, the same | 0, 4, 0, the same | 5, 11, 3, the same | the same |
| Coil current record, worst sample | 0.24 of 10.1 mA | 0.09 of 7.7 mA | 0.58 of 11.7 mA | |
| Decision time, printed only | +13.4 ps | +15.3 ps | +12.2 ps | |

The decision time is the median over the cycles in which the set comparator decides 1, and the shorter vernier drops the early cycles that decide fastest. The model does not use it. The coil current's worst sample lies on the steep edge of the rise, and the model's window moved by 0.0012 UI at most.

At slow the clock path, pulse deck and vernier of attempt 11 take 48%, 57% and 35% of attempt 0's Newton iterations (4800 against 10043, 13547 against 23656, 15127 against 43323). With the ramp the five decks cost about 450 CPU s a corner (246 + 204 s at typical, 240 + 191 s at slow), against 742 s, and miss the 400 s aim by about 50 s. The rest is the ramp, whose span and step limit are both set by the fast corner. There the high threshold's reset comparator flips within the ramp's first three decisions and its set comparator within its last three, so the span cannot narrow, and every step limit above 10 ps moved the set comparator's flip. Splitting the comparators over two shorter copies of the ramp changed the kickback at each input and moved the flips (attempt 7). Note that the reset comparator's flip at fast has no margin at the ramp's start, so a fast comparator with a higher threshold would fail the ramp run.

The runs of attempts 1 to 11 shared the machine with other simulations (load average 7 to 9 on 8 cores), so their CPU seconds are high by up to a quarter against attempt 0 at typical. The time points and Newton iterations do not depend on the load.

With the strobe runs of the rebuilt strobe line, the whole model bench (block runs, model and training) took 583, 641 and 546 CPU s at typical, slow and fast (`signoff sim signoff/echocoil.toml model --corner CORNER`, two runs side by side, 5 to 6 minutes each), against 884, 798 and 759 s for the same bench with the decks of attempt 0. On that line the two agree as in the table above: pulse_peak_mv 110.59, 74.62 and 147.70 against 110.48, 74.54 and 147.80 mV, window_ui 0.2063, 0.1050 and 0.2317 against 0.2075, 0.1054 and 0.2322, sampling times at strobe code 0 within 0.5 ps, and the same trained codes.

## Idle coils and runs of four strobe codes

The pulse deck carried two idle aggressor bridges, an idle clock bridge and an idle clock receiver, 206 of its 582 transistors, only to hold their coils, and the clock-path deck the two idle aggressor bridges. Each transmitting coil is now held at ground at both terminals, as an idle bridge's low sides hold it, and the receiving clock coil stays on its termination. The decks of the CI run of commit 13c6354 were run both ways at slow and fast with `ngspice -b`, side by side with other simulations, and compared through the bench's own reduction.

| Change | Figures against the idle transistors | CPU a deck | Kept |
|---|---|---|---|
| pulse deck: idle aggressor and clock bridges and the idle clock receiver left out, their coils held at ground | main lobes within 0.04 mV at every width code (74.6 mV at slow, 147.7 to 151.2 mV at fast), coil current within 0.007 mA | 73.9 against 122.8 s at slow, 79.2 against 128.7 s at fast | yes |
| clock-path deck: idle aggressor bridges left out, their coils held at ground | sampling times at strobe code 0 within 0.03 ps, lobe detector slopes within 0.03% | 68.6 against 69.9 s at slow, 61.5 against 75.8 s at fast | yes |
| clock-path deck: also the data bridge left out, its coil held at ground | sampling times 3.6 and 4.4 ps later at slow, slopes 3.2 and 3.5% larger | 59.4 against 69.9 s at slow | no: the comparators' decisions on the toggling data load the clock buffers |

The strobe decks run four codes a run instead of two. At slow, where the floating plates move the later codes of a run most, the 64 delays of runs of four lay within 1.67 ps (rising) and 0.35 ps (falling) of the pair runs of the lane run below, and within 0.23 and 0.04 ps at fast; the step (41.11 ps at slow) and the range (2392.8 ps) came out the same to 0.01 ps. A run of four simulates 12 to 17% less time than two runs of two at the three corners (the schedule of `strobe_schedule`) and starts from half as many operating points. The pair runs are those of `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast` on the tree of this change before it (its model stage); the runs of four are the same decks written with four codes a run and run with `ngspice -b`.

## CI at 253 CPU minutes

The CI run of commit 87580aa took 253.3 CPU minutes, over the 200 that keep a 2-core machine within CI's 120-minute limit. Four changes brought the next run, of commit 3491c31, to 181.3 CPU minutes (33.6 minutes of wall time on 8 cores), although that run added the clock_mismatch bench (60 runs, about 13 CPU minutes), the sign_jump bench and a full-span bisection in the offset bench (about 13% more a sample).

| Change | Saving | Evidence |
|---|---|---|
| The model bench measures the clock path on the eye's copy one UI away only when asked (`make second-copy`) | about 370 CPU s at slow and as much at typical, in the model bench and again in the lane | lane run at slow: receive_jitter at code 24 took 332 CPU s and the copy's two decks 368 s, against about 610 s for the rest of the model work |
| The circuit fault is the pulse generator's ramp resistor on the on-time row (pulse_ontime, 22 CPU s a corner) in place of the floating bridge unit on pulse_peak, which reran the model bench at every corner | about 45 CPU minutes with the second copy, 28 without | `signoff sim signoff/echocoil.toml pulse_ontime` on the patched copy: 471.4, 247.6 and 265.3 ps at typical, slow and fast against 330 to 420 ps |
| The flow's global router reserves half of each layer's tracks (0.3 before) | 1676 to 1489 CPU s | flow attempt 8 |
| none for the block benches | | strobe_delay 103 s, rx_clocking 60 s, frontend_pattern 54 s, serialiser_boundary 38 s, clock_doublet 33 s, tx_pulse 31 s and pulse_ontime 22 s at slow, one at a time; logic bench 331 CPU s; unit tests 31 s |

In the CI run of commit 3491c31 the lane benches took 767, 1158 and 773 CPU s at typical, slow and fast, model work included, and the flow 1246 CPU s. A fault on a row of the model would rerun the model bench at every corner, about 28 CPU minutes, which would take CI past 200 minutes, so that fault stands open.

The CI run of commit 7764b2b, the same benches and decks with documents and the plots script changed, took 251.5 CPU minutes and 48.8 minutes of wall time. Every process ran slower: the lanes 1116.6, 1751.9 and 1110.3 CPU s (1.56 to 1.65 s a bit against 0.84 to 0.98), the flow 1870 CPU s against 1246, the spec stage 1981 s of wall time against 1376. The Newton work is the same, so the CPU figure on this machine moves by about 40% with its state, and the budget of 200 minutes is not yet held with margin. The next cuts to weigh are the offset bench's 20 samples run twice (as itself and under the crossed-trim fault) and the lane's repeat of the model work.

The CI run of commit b891b54 ran the same decks again (it adds a bench that no row runs, and documents) and took 472.7 CPU minutes and 82.9 minutes of wall time. The lanes took 1927.9, 2852.0 and 1919.9 CPU s (1.83 to 2.47 s a bit), the flow 3251 CPU s and the spec stage 3513 s of wall time. With the same decks at 181.3, 251.5 and 472.7 CPU minutes in three runs, the CPU time here follows the machine's speed a process more than the work, and the budget of 200 minutes is held only in the first run's machine state.

The CI runs of commits dde171c and 5bd5d4f hold the mended clock receiver, whose two slow loops put twelve devices in place of the gate bias divider's five in each deck that holds the clock path, and a drift limit of 9. The run of 5bd5d4f took 243.8 CPU minutes and 44.0 minutes of wall time (242.0 and 43.3 for dde171c). The lanes took 1172.3, 1126.0 and 1146.7 CPU s at typical, slow and fast (1.46, 1.34 and 1.50 s a bit), the flow 1646 CPU s, and the spec stage 1709 s of wall time. A lane bit took 1.60, 1.60 and 1.53 times its CPU time in the run of commit 3491c31 (0.91, 0.84 and 0.98 s) and the flow 1.32 times (1246 CPU s), which points to the machine's speed a process more than to the work; the receiver's added devices were not timed apart, and the budget is missed. The CI run of commit 90d0287, which gives the misalignment sweep the trained trims and adds two tests, ended the same way with the same row figures and 528 unit tests, in 40.4 minutes and 220.3 CPU minutes (lanes 1.25 to 1.43 CPU s a bit, flow 1580 CPU s), still over the budget. The CI run of commit 2b9537f (the bathtub plot reads the trims through the sweep's reader, and documents) ended the same way with the same row figures and 528 unit tests, in 32.6 minutes and 179.8 CPU minutes, within the budget (lanes 1.01 to 1.16 CPU s a bit, flow 1323 CPU s).
