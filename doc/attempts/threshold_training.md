# Threshold training on the widest eye

The re-centre step of `lane_sequencer` chooses the threshold as DDR4 reference-voltage training does. Among the codes from `thr_floor` up to the highest code that is clean at the aligned strobe code, it takes the one whose clean strobe span around the aligned code is widest, and the lower code on a tie. It then moves the strobe to the earliest whole copy of the eye. Before this change the re-centre took the code midway between the quiet band's top and the lobe's bottom and swept the strobe a second time at it. That second sweep is gone.

Every threshold in the logic testbench is the comparator's threshold at code 0 plus the code times the step. The table carries the first as `threshold_zero_uv` (table format 2), and the synthetic tables use 5.0 mV.

## Search

The fine sweep's run is the span at the fine step's threshold. From there the threshold steps down while the span keeps its length and stops at the first code that loses width or at the floor. If the first step down loses width, it steps up while the span grows. No threshold is skipped between the start and the code where the search stops, so the result is the widest span wherever the span against the threshold rises to one peak or plateau and falls on either side of it, as it does on every table below. A span with two separate peaks could leave the search on the lower one.

Each span is measured by walking its two edges from the widest span found so far, a code at a time: a clean first code walks outward to the first dirty code, a dirty one inward to the first clean code. Where the edges do not move, a threshold takes four probes of 32 words, 200 to 240 word cycles in the bringup case. A binary search of each edge over half a UI would take 9 to 11 probes a threshold at fast (27 codes either side), too many for the 50 us budget when the search crosses ten codes. The walk, like a binary search, probes only the edges and not the codes inside the span.

The step's timer restarts at each threshold and each copy, and its limit is 2900 cycles, the length of a fine sweep across the window. The timer fault (`tests/faults/timeout_never.patch`) still narrows the timer below every limit.

## Earliest copy

While the widest span's lower edge lies more than `ui_codes` above code 0, the copy one UI earlier is measured the same way, starting one UI below the present edges. A copy that is clean down to code 0, or out to the end of its half-UI window, is not whole. A whole copy becomes the strobe centre, the slip moves on by a bit as a hop down does, and the fine step's frame check confirms it. The move is then tried again from the new copy.

## Results

All figures are RTL against the bit-level stand-in, with the thr_floor and ui_codes that the stand-in derives from each table. The tables of the present design were written by `python3 -m model FIGURES --table` (model of commit 7bb486d) from the block figures of the model bench runs a6_typical, a6_slow and a6_fast of commit cde61a5 in the main worktree's `build/runs`. The a6_fast run stopped at its clock supply deck after its block figures were written. The logic ran as `python3 benches/logic.py --table ... --slow-table ... --fast-table ... --case training_time --case earliest_copy --case widest_threshold --case bringup --case corner_drift --out build/runs/logic_a6m`.

| Corner | Strobe code | Threshold code | Threshold at the code | Trims | Clean span, measured (noiseless) | Training from reset |
|---|---|---|---|---|---|---|
| typical | 26 | 3 | 21.6 mV | 0 0 0 0 | 16 (16) codes | 35.1 us, 5492 cycles |
| slow | 24 | 3 | 23.0 mV | +1 +1 +1 +1 | 9 (8) codes | 27.5 us, 4303 cycles |
| fast | 9 | 4 | 27.1 mV | 0 0 0 0 | 20 (20) codes | 39.5 us, 6165 cycles |

The model of commit 7bb486d predicts codes 3, 3 and 5 on the same figures. At fast the noiseless spans of the stand-in are 20 codes from code 4 to 7, so the tie goes to code 4.

At slow the logic stays on the copy at codes 20 to 27. The copy one UI earlier is clean from code 0 to 7 at code 3 in the table's noiseless eye, so code 0 cuts it and it is not whole. The strobe line therefore still puts 906 ps of delay (code 24) into the clock path at slow. Only a table whose eye sits at least one code above code 0 lets the strobe move down. The synthetic table `table_slow_uneven.txt`, whose strobe steps fall from 1.3 to 0.7 of their mean across the range, has the coarse sweep find the last of three copies, and training moves twice, from the copy at codes 51 to 62 to the one at 9 to 15 (earliest_copy case).

At slow the trims take +1 because calibration runs at threshold code 0 and the threshold at code 0 (6.3 mV) is larger than one trim step (5.8 mV). After the trims, code 3 sits at about 17 mV, which is why the measured span is a code wider than the noiseless one.

The typical table of `tests/cases/figures_typical.json` (CI run of commit fc820b3) trained in 33.7 us at code 3 and strobe 23 in the logic bench run `signoff sim signoff/echocoil.toml logic --out build/runs/logic_final`. The widest_threshold case there found 12 codes at code 3 against 9 at the midpoint code 9. Before the change, the bench on that commit's table (format 1, without the threshold at code 0) trained in 37.4 us at code 11 (`build/runs/logic_base`).

| Drift retrain in build/runs/logic_final | Retrain |
|---|---|
| corner_drift (model typical to fast) | 3568 cycles, 22.8 us |
| range_end_slip | 4354 cycles, 27.9 us |
| drift_retrain | 3144 cycles, 20.1 us |
| slow_drift_slower | 3356 cycles, 21.5 us |
| slow_drift_faster | 3361 cycles, 21.5 us |

The corner_drift retrain on the a6 tables took 4522 cycles (28.9 us, `build/runs/logic_a6m`).

## Cost to the vertical margin

The widest span lies at the lowest threshold before the quiet band closes the eye, one code above it on the typical tables. The margin_scan case, which asks for clean cells two codes either side of the trained point, finds the cell below dirty and is listed as a miss in `benches/logic.py`. The flow bench was not rerun on the new sequencer, so its setup slack at slow is not known.

## Held span

The widest span on its own lands next to the quiet band, where the window's voltage margin is thin. The re-centre now judges each threshold code by its held span, the strobe codes clean at that code and at the codes one above and one below it, and takes the code with the widest held span from the floor up, the lower code on a tie. The chosen threshold so keeps a code of voltage margin (about 5.6 mV, six sigma of the noise) on each side. The code below the floor is measured and never taken. The model's `trained_threshold` judges the noiseless eyes by the same rule.

The thresholds are measured upwards from the code below the floor, each span walked from the edges of the last one. The sweep stops at code 31, or once a span has fallen below the widest seen and is no wider than the best held span. As before, a span against the threshold with two separate peaks could leave the sweep on the lower one. The drift retrain runs the same sweep.

### Results on the c6 tables

The tables are those of the model bench runs c6_typical, c6_slow and c6_fast in the main worktree's `build/runs` (model, extracted front end, table format 2). The logic ran as `python3 benches/logic.py --table ... --slow-table ... --fast-table ... --case training_time --case held_threshold --case widest_threshold --case earliest_copy --case margin_scan --case corner_drift --out build/runs/logic7_c6`. W is the clean span at the trained threshold and W' the held span, both in strobe codes of the stand-in's noiseless eye at the trained strobe. The measured held span equalled the noiseless one at every corner.

| Corner | Strobe code | Threshold code | W | W' | Training from reset |
|---|---|---|---|---|---|
| typical | 26 | 3 | 16 | 15 | 30.4 us, 4756 cycles |
| slow | 23 | 3 | 8 | 8 | 26.7 us, 4167 cycles |
| fast | 9 | 5 | 20 | 20 | 39.4 us, 6151 cycles |

The model predicts codes 3, 4 and 5. At fast the widest span alone ties at codes 4 to 7 and took code 4 before, and the held span moves it to code 5. At slow the logic stays at code 3, one code below the model. The stand-in's spans at strobe 23 are 9, 8, 8, 8 and 6 codes at threshold codes 2 to 6, so the held spans at codes 3 and 4 are both 8 codes and the tie goes to code 3. The model's eyes at codes 2 to 4 (289, 315 and 320 ps) differ by less than a strobe code at slow (about 38 ps), which the logic cannot resolve.

The margin_scan case misses on the c6 typical table, because its cell two codes below code 3 lies in the quiet band. On the bench's own tables (`signoff sim signoff/echocoil.toml logic --out build/runs/logic7_p1`) every case passed, margin_scan among them, so it is no longer a listed miss. There the typical table trains at code 4 and strobe 24, where the widest span alone would take code 3 (12 codes, held 9) against code 4 (12 codes, held 11). The held_threshold case asks for such a table among the typical and fast ones.

| Drift retrain in build/runs/logic7_p1 | Retrain |
|---|---|
| corner_drift (model typical to fast) | 5461 cycles, 35.0 us |
| range_end_slip | 6873 cycles, 44.0 us |
| drift_retrain | 3664 cycles, 23.4 us |
| slow_drift_slower | 4786 cycles, 30.6 us |
| slow_drift_faster | 5026 cycles, 32.2 us |

The corner_drift retrain on the c6 tables took 5680 cycles (36.4 us, `build/runs/logic7_c6`), where margin_scan was the one miss. The sweep from the code below the floor costs every retrain more than the step down from the trained code did, and range_end_slip is the longest at 44.0 us against the 50 us budget.

## Copy cut by the end of the line

At slow about 21 strobe codes span a UI, and on the c6 slow table the held span at code 3 is clean at strobe codes 20 to 27 and again at 0 to 7. The copy at 0 to 7 is cut by the end of the line, not by the eye, so the whole-copy rule left the strobe at code 23 with 871 ps of line in the clock path. The re-centre now measures the copy one UI earlier wherever its centre lies on the line, and takes a copy that is clean down to code 0 when the held span, moved down to the copy's upper edge, still starts at code 0 or above. The strobe moves down by the distance between the two upper edges (20 codes here) rather than by ui_codes (21), which is rounded and would leave the strobe a code and a half below the copy's centre. The slip moves on by a bit and the fine step's frame check confirms the alignment, as for a whole copy.

The cut_copy case trains on a copy of the c6 slow table (`tests/cases/table_slow_model.txt`, unchanged below its first line). The synthetic slow tables cannot stand in for it, because the coarse sweep on them finds a copy cut at code 0 directly, and the move is never needed.

| c6 table (build/runs/logic7_c6_p2) | Strobe code | Threshold code | W | W' | Training from reset |
|---|---|---|---|---|---|
| typical | 26 | 3 | 16 | 15 | 30.4 us, 4756 cycles |
| slow | 3 | 3 | 8 | 7 (8 measured) | 28.6 us, 4476 cycles |
| fast | 9 | 5 | 20 | 20 | 39.4 us, 6151 cycles |

W and W' are noiseless, from the stand-in at the trained strobe. The slow strobe now puts 104 ps of line into the clock path. The slow training takes 309 cycles more than on the later copy, for the copy's two edge walks and the frame check, and rx_word matched tx_word over 1024 words. On the bench's own tables (`signoff sim signoff/echocoil.toml logic --out build/runs/logic7_p2`) all 27 cases passed. The range_end_slip and slow_drift_slower retrains kept their codes and times. The slow_drift_faster retrain now also measures the copy below strobe 26, stays there, and took 5315 cycles (34.0 us) against 5026. The jitter and supply sensitivity of the shorter line were not measured here, and the model bench was not rerun at the new strobe code.

## Margin scan at the held threshold

The held span keeps one code of voltage margin each way, and the margin scan's rows step two codes, so the cell two codes below the trained point lies near the quiet band. On the logic at commit ac1754a the bench's typical table (width code 3, the model's choice) left that cell dirty and margin_scan missed, with the trained point at strobe 25 and threshold 4 (`build/runs/d6_logic`). After the re-centre gained its two register stages the same point scanned clean with its neighbours (`build/runs/g6_logic`), because the training then ends a few cycles later and the stand-in's fixed-seed noise falls on other words. The case passes on the design that CI runs, but its margin below the trained point is one noise draw wide.
