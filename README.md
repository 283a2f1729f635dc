# echocoil

echocoil is an inductive die-to-die PHY lane in IHP SG13G2. A transmitting die sends 1.25 Gb/s NRZ to a die stacked above it as shaped current pulses, one at each data transition, through a pair of 300 um coils, and a forwarded 625 MHz clock on its own coil pair strobes four StrongARM comparators at half rate. There is no TSV, level shifter or ESD device in the lane, and each die has its own 1.2 V supply and ground.

```
 transmitting die (vdd, vss)                                       | receiving die (vdd_rx, vss_rx)
 d0..d3 -->[serialiser]-->[pulse_generator]-->[hbridge]==coil~k~coil==[termination]-->[4 strongarm]-RZ->[nrz_latch]-->[deserialiser]--> q0..q3
            ck0..ck270      RC on-time, 2-bit  3-bit code   |                       trim, thr     ^ ck_even, ck_odd         ^ ck0..ck270
                                                            | aggressor lanes at 590 um          |                          |
 625 MHz -->[clock_pulse_generator]-->[clock_hbridge]==coil~k~coil==[termination]-->[clock_receiver]-->[strobe_line]-->[clock_buffers]
```

The transmitter turns its H-bridge segments on one after another within an RC-timed on-time, so the coil current ramps nearly linearly and the received main lobe stays flat. The receiver samples the coil voltage only at the strobe instant, with no continuous-time amplifier in the data path, and rejects the doublet's return lobe by timing. Even and odd comparators at a plus and a minus threshold give return-to-zero detections that set and reset `nrz_latch`.

The [datasheet](doc/datasheet.rst) is the user guide: ports, registers, bring-up and training, and every figure with its source and run.

## Results

Every figure below comes from the CI run of commit 5bd5d4f (`.ci/run` on a clean clone with an empty HOME), whose `signoff run` ran the model, lane, offset, logic and flow benches, the eight block benches and the sign_jump bench at their corners on `signoff/echocoil.toml`, and the front end's DRC, LVS, extraction and pattern row on `signoff/rx_frontend.toml`, unless the row names another run. The source column says whether a figure is from the transistor schematic (hand-written netlists), from the receive front end's extracted layout (the termination, four StrongARMs and the latch as Magic's extraction, with its wiring capacitance), from the model, or from the logic's RTL against the model. Every deck keeps the two dies on their own packages. A short run proves no low error rate and ngspice's devices are silent in transient, so no BER is claimed from the lane. The model's BER estimate is stated with the noise and jitter that it assumes.

| Figure | typical | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors (rows prbs_typical, prbs_corners, prbs_bits) | 0 of 254 | 0 of 254 | 0 of 254 | 0 in at least 254 | schematic blocks and extracted front end, lane bench |
| Data-path energy (rows energy, energy_stretch) | 4.90 pJ/bit (stretch missed) |  |  | 6.5, stretch 4.0, typical only | schematic blocks and extracted front end, lane bench |
| Received main lobe at the comparator input, code 7 (row pulse_peak) | 112.5 mV | 75.4 mV | 149.3 mV | at least 60 | schematic transmitter, extracted front end, model bench, smallest over the four width codes |
| Largest strobe step (row strobe_step) | 25.8 ps | 42.2 ps | 16.8 ps | at most 50 | schematic, model bench, all 64 codes |
| Strobe range (row strobe_range) | 1507 ps | 2398 ps | 938 ps | at least 800 | schematic, model bench |
| Sampling window at a BER estimate of 1e-12 (row window), at the trained threshold | 0.4308 UI | 0.3071 UI | 0.4112 UI | at least 0.3 | model |
| Noiseless eye at the trained threshold | 381.7 ps | 324.3 ps | 361.7 ps |  | model |
| Trained threshold code and threshold, with the comparator's threshold at code 0 (row window_threshold: the lane's logged threshold against the row's) | 3, 21.64 mV (code 0: 4.91 mV) | 3, 23.03 mV (code 0: 6.38 mV) | 5, 34.38 mV (code 0: 4.51 mV) |  | RTL against the model's table; lane |
| Window with a 30 um lateral misalignment (stretch row) | 0.428 UI | 0.307 UI | 0.408 UI | stretch 0.2 | model |
| Noise N and jitter tau_j that the estimate assumes | 0.76 mV, 1.79 ps | 0.96 mV, 2.73 ps | 0.61 mV, 1.13 ps |  | extracted front end and schematic blocks, .noise runs |
| tau_j's shares: data transmitter, clock transmitter, clock receiver, strobe line at the trained code, clock buffers | 0.51, 0.12, 1.17, 1.19, 0.36 ps | 0.84, 0.20, 1.44, 2.08, 0.57 ps | 0.33, 0.08, 0.88, 0.58, 0.22 ps | plan: 5 ps for both paths | schematic and extracted, .noise runs at the trained strobe code |
| Receive clock path's strobe shift for vdd_rx 10 mV higher at the trained code, and the window's supply term for 2 mV | -33.5 ps; 6.69 ps | -52.6 ps; 10.52 ps | -16.9 ps; 3.37 ps |  | schematic, model bench's supply runs; the copy one UI away is `make second-copy`, not run on this design |
| Worst crosstalk C of both aggressors | 5.0 mV | 4.4 mV | 5.9 mV | budget 8% of S | model |
| Training from reset (row training) | 30.4 us | 30.6 us | 41.3 us | at most 50 | RTL against the model's table |
| Trained strobe, threshold and width codes | 25, 3, 2 | 23, 3, 1 | 10, 5, 3 |  | RTL against the model's table |
| Threshold and trim step of the comparators | 5.58 mV, 5.39 mV | 5.55 mV, 4.52 mV | 5.97 mV, 6.35 mV |  | extracted front end, model bench's ramp |
| Peak, model against lane (row peak_agreement) | 2.8% (112.1 mV against 115.4) | 1.5% (74.9 mV against 76.1) | 3.9% (152.0 mV against 158.2) | at most 20 | model, and the lane's schematic blocks and extracted front end |
| Eye at the trained threshold, the model's prediction of the same lane runs against the lane (row window_agreement) | 2.2% (377.4 against 369.4 ps) | 2.5% (324.4 against 316.6 ps) | 0.9% (366.2 against 363.0 ps) | at most 20 | model, and the lane's schematic blocks and extracted front end |
| Comparator offset after trim, worst of four over 20 mismatch samples, each flip point bisected over the whole span (row offset) | 8.56 mV | 7.92 mV | 8.75 mV | at most 10 | extracted front end, offset bench |
| Trained trim codes over 20 samples, and codes at the end of the range (row trim_at_end) | -2 to +1, none | -2 to +2, none | -1 to +1, none | none at 15 | extracted front end, offset bench |
| Largest move of a flip point from trim 0x00 to 0x10, both zero trim (row trim_sign_jump) | 0.32 mV | 0.89 mV | 1.24 mV | at most 2 | extracted front end, sign_jump bench, without mismatch |
| Trim reach on either side in the wired front end, smallest of 48 comparators less the flip points' uncertainty, against 5 sigma of the untrimmed offset plus its mean (`make trim-reach`) | 54.7 mV against 32.4 mV (sigma 6.47 mV) | 46.2 mV against 31.4 mV (sigma 6.27 mV) | 65.1 mV against 33.7 mV (sigma 6.66 mV) | 5 sigma plus the systematic offset | extracted front end, 12 mismatch samples, runs `build/runs/trim_reach_CORNER` of commit cde61a5, the layout before the sign switch's rails were balanced, not run since (`doc/attempts/offset_trim_range.md`) |
| Largest supply droop over the compared bits, vdd at the bridge and vdd_rx at the front end (row window_supply_noise on vdd_rx) | 13.8 mV, 0.7 mV | 10.6 mV, 0.5 mV | 14.5 mV, 1.0 mV | vdd_rx at most 2 | lane bench |
| Bridge's idle output resistance behind the aggressor coils | 25.6 ohm | 36.1 ohm | 21.8 ohm |  | schematic, lane bench's pulse run |
| Narrowest serialiser pulse at the boundary bit (row serialiser_min_pulse) | 776.7 ps | 769.4 ps | 787.2 ps | at least 700 | schematic, serialiser_boundary |
| On-time at the width code nearest 375 ps (row pulse_ontime_window) | 403.8 ps | 406.0 ps | 362.3 ps | 330 to 420 | schematic, pulse_ontime |
| ISI one UI after the lobe centre, at the model's width code (row tx_pulse_isi) | 7.65% | 6.42% | 9.70% | at most 10 | schematic transmitter, extracted front end, tx_pulse |
| Front-end pattern errors, 010 and 101 on even and odd UIs (rows frontend_*, and pattern_errors of the front end's own configuration) | 0 | 0 | 0 | 0 | extracted front end, frontend_pattern |
| Missed clock edges and duty error, own, slow and fast transmitter's doublet (rows clock_*) | 0; 2.5, 2.8, 2.7 ps | 0; 0.8, 5.7, 5.7 ps | 0; 2.1, 2.5, 2.5 ps | 0; at most 20 | schematic, clock_doublet |
| Strobe line decreasing steps and bad pulses over 64 codes (rows strobe_monotonic, strobe_bad_pulses) | 0, 0 | 0, 0 | 0, 0 | 0 | schematic, strobe_delay |
| Quarter-rate phase edge at the deserialiser's port from the nearest NRZ change, and even-odd strobe spacing error (rows deserialiser_sample_margin, strobe_even_odd_duty) | 172.4 ps, 13.2 ps | 188.1 ps, 11.8 ps | 165.7 ps, 9.4 ps | at least 150; at most 20 | schematic, rx_clocking |
| Samplers' data setup and hold on their local phases, nrz 150 to 550 ps after a strobe edge, and over the lane's compared bits (rows deserialiser_data_setup, deserialiser_data_hold, lane_data_setup, lane_data_hold) | 256.3, 115.5 ps; lane 418.7, 321.2 ps | 252.1, 102.3 ps; lane 252.6, 464.8 ps | 256.3, 122.0 ps; lane 538.9, 221.2 ps | at least 225; at least 75 | schematic, rx_clocking and lane bench |
| Forwarded clock path over 20 mismatch samples: latest ck edge after its main lobe, stalled comparator clock periods, even/odd spacing error (rows clock_lag_mismatch, strobe_stalls_mismatch, strobe_spacing_mismatch, the last open) | 262.6 ps, 0, 58.5 ps (spacing missed) | 422.7 ps, 0, 75.6 ps (spacing missed) | 194.8 ps, 0, 30.9 ps | at most 800 ps, 0, at most 50 ps | schematic, clock_mismatch |
| Receive front end's area and wiring capacitance (figures rx_frontend.area_um2, rx_frontend.wiring_fF), with DRC and LVS | 12535 um2, 1291 fF; 0 DRC errors, LVS match | | | | extracted layout, `signoff/rx_frontend.toml` |
| Receiving die's ground 200 mV off the transmitting die's, DC and in 100 ps steps every 50 ns (`make ground-offset`) | 0 errors, 2.26 mV; 0 errors, 1.96 mV | | | | schematic, lane at typical, run of commit 776550b, an earlier design, not run since (disturbance at the comparator input against the same run without the offset) |
| Logic testbench (rows logic_failures, logic_cases) | 0 failures in 27 cases, no listed miss | | | 0, at least 4 | RTL against the model's typical table, logic bench |
| Routed lane logic, worst setup and hold slack over the slow and fast Liberty with a 5% derate, and route and antenna violations (rows setup_slack, hold_slack, route_violations) | setup 0.061 ns at slow and 1.480 ns at fast, hold 0.108 ns, 0 violations; 9313 cells, 1217 s wall | | | at least 0, at least 0, 0 | stock OpenROAD flow, routed layout with OpenRCX parasitics, flow bench |
| strobe_ring period and count over 256 word cycles | 4277.7 ps, 383.0 | 6576.8 ps, 249.1 | 2804.2 ps, 584.3 | flow's ring clock 2.5 ns | schematic, model bench |
| Crossed dies (`make crossed`), window: slow transmitter with fast receiver, and fast with slow | | 0.430 UI, 0.328 UI | | 0.3 applies to the locked corners | model at its own threshold code (3 and 8), on the model bench runs of commit ac1754a (`build/runs/d6_slow`, `d6_fast`) |
| Trained at -40 C and 1.26 V, carrying data at 125 C and 1.14 V, and the reverse (`make drift-run`), words wrong over 4096 | drift monitor off: 4096 and 4096; on: 0 and 0 after one retrain | | | | RTL against the model's tables at the two corners, model runs of commit ece10ae and logic runs of fc820b3, the design before attempt 6 (lanes at 450 um, the midpoint threshold), not run since |
| Lane simulation cost (`cpu_s_per_bit`, a benchmark) | 1.46 s | 1.34 s | 1.50 s | aim 2.5 at typical | lane bench |
| CI wall time | 44.0 min on 8 cores (32.6 min in the run of commit 2b9537f); 33.6, 48.8 and 82.9 min in the runs of commits 3491c31, 7764b2b and b891b54 | | | 45 min (aim 30) | `.ci/run` |
| CI CPU time | 243.8 min (missed), lanes 1.34 to 1.50 CPU s a bit and the flow 1646 CPU s; 179.8 min (met) for the same decks in the run of commit 2b9537f, lanes 1.01 to 1.16 CPU s a bit and the flow 1323 CPU s; 181.3, 251.5 and 472.7 min for nearly the same decks in the CI runs of commits 3491c31, 7764b2b and b891b54 (lanes 0.84 to 0.98, 1.56 to 1.65 and 1.83 to 2.47 CPU s a bit, flow 1246, 1870 and 3251 CPU s) | | | 200 min | `.ci/run` |

The window row is met at every corner, at slow by 0.007 UI. The changes behind it are in `doc/attempts/window_slow.md` (attempt 6): lanes 590 um apart, width trim caps of 32 and 62 fF, the row judged at the threshold that the logic trains with the comparator's threshold at code 0 and the trained trims counted, and the strobe trained on the earliest copy of the eye. Since the CI run of commit 87580aa three faults were mended or shown. The drawn StrongARM's trim sign switch coupled its side rail to one pair drain only, so trim 0x10 flipped 8 to 12 mV above 0x00. The rails now couple to both pair drains alike, the offset bench bisects each flip point over the whole span, and the offset row is met at every corner (`doc/failures/rx_frontend-trim-side-coupling.md`). The deserialiser's samplers took the port phases while the block delayed its own data by about 160 ps at slow, so they sampled within their setup time. Each phase now passes four inverters inside the block, and the samplers' setup is 247 ps in the slow lane (`doc/failures/deserialiser-sampling-at-transition.md`). Under the kit's mismatch models the forwarded clock receiver tripped on the return lobe in a few samples a corner: between lobes the coil holds about 10 mV of the return lobe's sign, and the stage and detector offsets left one detector resting at its trip. Two slow loops at the receiver's input gates now take those offsets out (attempt 18 in `doc/attempts/clock_receiver_mismatch.md`, `doc/failures/clock_receiver-return-lobe-mismatch.md`), and over 20 mismatch samples a corner no ck edge comes more than a UI after its main lobe and no comparator clock stalls. The even/odd spacing row stays open at typical and slow for the strobe line, which alone gives up to 59.1 ps of spacing error at slow at the trained code from an ideal clock (the `strobe_mismatch` bench, `doc/attempts/strobe_line_mismatch.md`). The receiver's path is 16 ps slower at slow, which moved the slow strobe from code 3 to the next copy of the eye at code 23, where the longer line's jitter leaves the window 0.007 UI above the row; the smaller margin from the trained strobe to the window's edges fell to 94.9 ps, so the drift limit's reset value is now 9.

The CI run of commit 5bd5d4f ended SIGNOFF OPEN on `signoff/echocoil.toml` and SIGNOFF PASS on `signoff/rx_frontend.toml`; 526 unit tests passed. On the lane, 47 of 48 rows passed, and the one that missed, strobe_spacing_mismatch at typical and slow, stands in `signoff/pending` with the strobe line as its reason. Setup slack is met since the drift limit's reset value went from 10 to 9 (0.061 ns at slow): the flow's timing repair did not build the 40-buffer chain of the earlier runs on this netlist, and nothing in the flow or the sequencer changed, so that margin rests on where the repair lands (`doc/attempts/flow.md`, attempt 9). All three faults were caught: the crossed trim buses (offset row, 12.98 mV at slow), the sequencer time-out that never fires (logic bench) and the pulse generator's rise ramp resistor at half its length (on-time row, 247.6 ps at slow against 330 to 420 ps). A circuit fault on a row of the model stands in `signoff/pending`, because it would rerun the model bench at every corner, about 28 CPU minutes. The run took 44.0 minutes of wall time on 8 cores and 243.8 minutes of CPU time, over the 200 minutes that keep a 2-core machine inside CI's 120-minute limit. The same decks took 181.3 CPU minutes in the CI run of commit 3491c31 and 251.5 and 472.7 in those of commits 7764b2b and b891b54, and in this run the lanes took 1.34 to 1.50 CPU s a bit against 0.84 to 0.98 in the first, so the CPU time here follows the machine's state a process as much as the work (`doc/attempts/bench_cost.md`). The CI run of commit 90d0287, which gives the misalignment sweep the trained trims and adds two tests, ended the same way with the same row figures and 528 unit tests, in 40.4 minutes and 220.3 CPU minutes (lanes 1.25 to 1.43 CPU s a bit, flow 1580 CPU s), still over the budget. The CI run of commit 2b9537f (the bathtub plot reads the trims through the sweep's reader, and documents) ended the same way with the same row figures and 528 unit tests, in 32.6 minutes and 179.8 CPU minutes, within the budget (lanes 1.01 to 1.16 CPU s a bit, flow 1323 CPU s).

The transistor bathtub was run on the design before attempt 6 (lanes at 450 um, trim caps of 17 and 33 fF, the midpoint threshold) and not again since (`make bathtub CORNER=slow` and `CORNER=fast` with `RUN=` the CI run of commit fc820b3) reran the transistor lane, 254 PRBS7 bits a code, across the model's eye with the trained threshold, trim and width codes. At slow the lane made no error at codes 21 to 25, a span of 151.8 ps centred 22.5 ps before the model's eye centre, against the model's noiseless eye of 189.8 ps and its window of 129.3 ps, which lies inside the error-free codes; code 26, 3 ps inside the model's eye edge, made one error. At fast codes 0 to 16 made no error (232.6 ps, open at code 0, the end of the strobe range), against the model's eye of 222.6 ps and window of 203.0 ps; the late edge agrees within a code, and codes 6, 7, 9, 10, 12 and 13 were not run. The errors are the comparators' decisions in the transistor lane with the extracted front end, the eye and window the model's (`doc/bathtub_transistor_slow.png`, `doc/bathtub_transistor_fast.png`).

Power at typical, from each block's supply over the compared bits of the CI run's typical lane bench:

| Block | Path | Power (uW) | Energy (pJ/bit) |
|---|---|---|---|
| serialiser | data | 104 | 0.08 |
| pulse_generator | data | 450 | 0.36 |
| hbridge, with the coil current | data | 3837 | 3.07 |
| termination | data | 73 | 0.06 |
| strongarm, four | data | 732 | 0.59 |
| nrz_latch | data | 32 | 0.03 |
| deserialiser | data | 88 | 0.07 |
| strobe_line | data | 231 | 0.18 |
| clock_buffers | data | 578 | 0.46 |
| data path | | 6124 | 4.90 |
| clock_pulse_generator | shared clock | 1112 | |
| clock_hbridge | shared clock | 1943 | |
| clock termination | shared clock | 73 | |
| clock_receiver | shared clock | 1009 | |
| decoupling, each die | supply | not sensed | |

The bridge with its coil current is 63% of the data path. The model picks the width code with the widest window at the trained threshold (2, 1 and 3 at typical, slow and fast in the model bench runs of this design), and the bridge's energy rises with the on-time. The four StrongARMs take 0.59 pJ/bit on the extracted front end against the plan's 0.3: their trim segments are 1 um fingers, one a step, with a 24 um sign switch and its own driver on each side, to reach the mismatch, and that charge is drawn from the supply at every decision. The data path ends 23% over the 4.0 pJ/bit stretch at typical. The deserialiser's local phase inverters added about 0.04 pJ/bit. The decoupling (1.2 nF of gate oxide a die, 300 pF direct and 900 pF behind 1.5 ohm of rppd, about 0.096 mm2) draws only its gate leakage, which no block's figure holds.

## Layout

The receive front end is the project's one drawn block. `layout/rx_frontend.tcl` places the kit's own Magic device generators and draws every wire as explicit Metal1 to Metal4 paths and vias; Metal5 and TopMetal1 carry only the MIM capacitor's plates. The termination sits on the left between the coil taps and the comparators, with its rppd divider and damping legs under the 1 pF cm capacitor. The four StrongARMs are one cell placed four times in one column, all in the same orientation. Each has its input pair in the middle of a row with a dummy on both sides and at both row ends, the threshold units beside dn and their dummies beside dp, and the trim segments of each side beside that side's pair device, mirrored about the pair. Two channels of vertical Metal4 buses join the cells: the coil taps, clocks, threshold bits and supplies between the termination and the comparators, and the comparator outputs, clocks and latch supply between the comparators and `nrz_latch`. The coil taps run between the two supply buses so that rxp and rxn see the same neighbours.

![Receive front end layout](doc/rx_frontend_layout.png)

`doc/rx_frontend_layout.png` is drawn by `make layout-plot` from the built GDS.

| Figure | Value | Source |
|---|---|---|
| Area (rx_frontend.area_um2) | 12535 um2, 134.5 by 93.2 um | extracted layout |
| DRC in the kit's KLayout deck, and LVS against the block's schematic | 0 errors, match | `signoff run signoff/rx_frontend.toml` |
| Wiring capacitance (rx_frontend.wiring_fF) | 1291 fF | extracted layout |
| rxp, rxn | 99.0 fF, 99.0 fF, of which 34.5 fF between them | extracted layout |
| ck_even, ck_odd | 73.6 fF, 79.2 fF | extracted layout |
| A comparator's dp and dn, xp and xn, tail | 23.7 and 26.7 fF, 9.4 and 9.3 fF, 50.6 fF (dn carries the tail track) | extracted layout |
| nrz | 8.1 fF | extracted layout |

Magic extracts every finger of a transistor as a device of its own, 586 in the front end, which ngspice would evaluate one by one. `make extracted` merges each set of parallel fingers into one device of their summed width and junctions with ng fingers, as the schematic writes them, and drops the 16 shorted dummies, which leaves 233 devices and every one of Magic's capacitors. signoff holds this netlist to the schematic, and the model, lane and offset benches and the front-end pattern bench simulate it at every corner. The configuration of kind analog, `signoff/rx_frontend.toml`, holds the block's own row (no wrong bit around any isolated one or zero on even and odd UIs, on the front-end pattern bench through the project's transmitter blocks and coil model) and the layout fault, a via left out of the first comparator's clock, which LVS catches.

## Running it

You need the `signoff` command on your PATH (the project's sign-off tool, which this repository does not contain), ngspice 45, Icarus Verilog, Yosys, Magic 8.3, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with its venv module (KLayout's Python module comes from `requirements.txt`). The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed, with its reason, in `signoff/pending`.

Two commands cover the normal work. Each makes `build/venv` from `requirements.txt` when it is missing and runs inside it:

```
make lane      # the transistor lane at the typical corner (CORNER=slow or fast for the others)
make test      # what CI runs: the unit tests, the logic's synthesis check, the pending list, the front end's layout
               # and extraction, then signoff run on signoff/echocoil.toml and signoff/rx_frontend.toml
```

`signoff sim` prints a bench's lines only when the bench ends, and a lane takes 10 to 15 minutes. You can follow a run as it goes in the bench's `command.log`, for example `tail -f build/signoff/echocoil.sim.lane/spec/lane/typical/command.log`, and the PRBS run's own ngspice log in `segment0/lane.log` beside it.

| Command | What it runs |
|---|---|
| `make lane CORNER=slow` | the lane bench at one corner: the model bench's block runs, the model, the logic's training on the model's table, then 254 PRBS7 bits through the transistor lane with the trained codes |
| `make bench BENCH=model CORNER=fast` | one bench at one corner (model, offset, logic or any block bench) |
| `make crossed` | the model bench at slow and at fast, then the model's window for a slow transmitting die with a fast receiving die and for the reverse pair (`RUN=build/signoff/echocoil` takes the model figures of a finished run instead) |
| `make misalignment` | the model's window against a lateral offset of the coil pair from 0 to 60 um at each corner, from a finished run's model figures, and `doc/misalignment.png` |
| `make drift-limit` | the model bench at fast and at slow (or a finished run's figures with `RUN=`), then the strobe drift between them, the ring counts and the drift limit |
| `make drift-run` | the model bench at typical process at -40 C and 1.26 V and at 125 C and 1.14 V, the drift between them, and the logic trained at one and carrying data at the other, with the drift monitor off and on |
| `make bathtub CORNER=slow` | the transistor lane at one corner at each strobe code across the model's eye with the trained threshold, trim and width codes, its PRBS7 errors at each code against the model's noiseless eye and window, and `doc/bathtub_transistor_CORNER.png` (`RUN=` takes the lane bench of a finished run instead of running the lane first) |
| `make deck-start` | the model bench's pulse deck at each width code and its clock supply deck at each strobe code, at slow and fast with the 590 um and the 450 um channel, each in its own folder under `build/deck_start`; it fails if any deck stops short of its end |
| `make flow` | the flow bench: the stock OpenROAD flow on `lane_logic` with the slow and fast Liberty and a 5% derate, then the worst setup and hold slack and the route and antenna violations |
| `make plots` | the documents' plots from a finished sign-off run (`RUN=`, default `build/signoff/echocoil`): `doc/eye.png`, `doc/bathtub.png`, `doc/margin_scan.png`, `doc/training_trace.png`, `doc/misalignment.png` and the layout |
| `make crossed-corners` | each block's shortest bench at slow and cold, fast and hot at low supply, and the transistor corners against the opposite passive corners, outside sign-off |
| `make trim-reach CORNER=slow` | the comparators' flip points at trim 0, +15 and -15 over 12 fixed-seed mismatch samples of the extracted front end (`SAMPLES=` for another count, `OUT=` for the run folder), then the reach on each side against 5 sigma of the untrimmed offset plus its mean, outside CI |
| `make aggressor-replay LANE_RUN=build/signoff/echocoil/spec/lane` | the crosstalk of one aggressor coil from the transistor transmitter against the lane's replay of its terminal voltages, at each corner of a finished lane run |
| `make ground-offset` | the lane at typical with the receiving die's ground 200 mV off the transmitting die's, as a DC offset and as 100 ps steps every 50 ns, against the same run without it, outside CI |
| `make rtl-check` | Yosys synthesis of `lane_logic`, failing on any latch or netlist problem |
| `make layout` | Magic draws the receive front end from `layout/rx_frontend.tcl` into `build/layout/rx_frontend.gds` |
| `make extracted` | `signoff extract` of the drawn front end, then `layout/reduce_netlist.py` merges each transistor's fingers into one device; the benches simulate `build/layout/rx_frontend.spice` |
| `make layout-plot` | KLayout draws the built GDS as `doc/rx_frontend_layout.png` |
| `make check-channel` | the channel's transient pulse against the inverse FFT of its AC response (`doc/channel_loss.png` shows the channel's transfer at typical) |

## How the benches work

The model bench (`benches/model.py`) measures the blocks as transistors at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the received pulse and the coil current at both coil terminals for one rising and one falling transition at each width code (kit buffer, pulse_generator, hbridge at code 7, channel and rx_frontend, with the other transmitting coils held at ground as idle bridges hold them), the transimpedance from each terminal of the victim's and of an aggressor's transmit coil to the comparator input by .ac runs with that coil's bridge removed, all 64 codes of the strobe line loaded by the clock buffers (stepped up in runs of four codes, each run from its own operating point), the forwarded clock path's timing at strobe code 0, the StrongARM's threshold and trim steps and aperture, the noise of the termination and comparator by .noise runs, and the jitter of every stage that times a data edge or a strobe edge: each stage is held at its switching point for a .noise run, and its output noise over its output slope is its jitter. The model (`model/`) turns these into the received pulse, a peak-distortion eye at each strobe offset, and the pulse-link estimate BER = 1/2 erfc(tau/(4 sqrt(2) tau_j) sqrt(ln((S - C - N)/N))), with tau twice the distance to the nearer edge of the noiseless eye and a voltage margin S - C of at least 7.03 sigma. It picks the width code with the widest window and writes the table that the logic trains on: the noiseless comparator input at every strobe code for each cursor of the rising and falling transitions, the steps, the offsets and the noise. The logic trains on it, and the bench then measures the strobe line's and clock buffers' jitter at the trained strobe code, adds it in quadrature to the transmitters' and the clock receiver's as tau_j, judges the window with it, and runs the receive clock path at vdd_rx and 10 mV above it for its supply sensitivity.

The logic (`rtl/`, top `lane_logic`) runs on each die's own word clock. The receiving die asks for the training pattern, calibrates its four comparators during the pattern's quiet preamble, sweeps the strobe coarsely, sets the threshold, aligns the words on the alignment word, trains the strobe finely within half a UI of the aligned code, then takes the threshold code whose clean strobe span, held over the codes one above and one below it, is widest (the lower code on a tie) and moves the strobe to the earliest copy of the eye that is whole, or cut only by code 0 with room below its centre for half the eye. The aligned code follows every fine pass, and before the re-centre the sequencer checks that the alignment word still sits in its frame position; found one bit off, the strobe has moved onto the eye's copy one UI away and the slip moves by a bit. The logic's table carries the comparator's threshold at code 0 (format 2), which the stand-in adds to every threshold. A step that waits for the grant stops after 2048 cycles and a margin scan after 8192, each with its own status bit. The logic bench (`benches/logic.py`) runs two instances in Icarus around a bit-level stand-in of the lane that samples the model's table with fixed-seed noise, and reports each case.

The lane bench (`benches/lane.py`) repeats the model bench's work at its corner, trains the logic on the model's table in Icarus, and puts the trained strobe, threshold, trim and width codes into the whole transistor lane: the victim's serialiser, pulse generator and bridge, two aggressor coils on their own PRBS7 seeds, the forwarded-clock transmitter, the coupled-coil channel, the clock receiver, strobe line, clock buffers, the receive front end and the deserialiser. Each die's bench supply reaches the die through its own package (two supply and two ground bonds of 1.5 mm and 80 um pads, `benches/package.sp`) and the on-die `decoupling` block, and the two dies' grounds meet only at the bench's reference, through the two packages. Quarter-rate phases and the 625 MHz clock come from pulse sources on the board through 50 ohm, a bond and a pad, then kit buffers on the transmitting die. The nibble is a function of time, which sets no breakpoints, behind kit buffers on the transmitting die. Each aggressor coil is driven at both terminals, through the bridge's idle output resistance fitted on this bench's own pulse run, with the voltage that the code-7 transistor transmitter puts there after one isolated edge at the lane's width code plus its recorded current times that resistance, placed at every transition of the aggressor's stream (a deviation from the plan, below). The bench prints the largest droop of vdd at the bridge and of vdd_rx at the front end. One PRBS7 run of 254 bits, whose compared bits hold every PRBS7 pattern, starts from an operating point found by a 4 ns transient with the sources held and runs under trapezoidal integration (reltol 1e-3, trtol 20, 20 ps steps), whose bits match a gear run exactly (`doc/attempts/lane_cost.md`). The deserialiser's words are compared with the bits sent, and a bit that a dead receive clock never delivers counts as an error. The energy per bit is the data-path blocks' supply charge over the compared bits, with the strobe line and clock buffers and without the shared clock path. The bench then folds the comparator input from each bit's start at the serialiser output and compares the eye at the trained threshold and the main-lobe peak with the model's.

The offset bench (`benches/offset.sp`) calibrates the four comparators of one `rx_frontend`, fed through the coil model and its termination, with ck_even and ck_odd from `clock_buffers`, so the comparators share rx_p and rx_n and each other's kickback as in the lane. A test current across the receive coil sets the input, and the bench reads the actual comparator input at each clock edge. The clock runs through the whole sample, so the other three comparators clock while one decides. Each of the 20 mismatch samples runs the logic's 5-bit sign-magnitude search, one decision a step, then bisects each comparator's residual offset over the whole input span, whatever the search decided, and prints every trained trim code and the count that sit at the end of the range. The sign_jump bench finds each comparator's flip point at trim 0x00 and 0x10, both zero trim, without mismatch, and row trim_sign_jump holds the move within 2 mV. The model bench's threshold and aperture decks use the same wiring. Every deck that holds the front end simulates its extraction. The set/reset latch has no reset, and an operating point at its balance point stalled the first time steps. The decks on the packaged supplies start from a 48 ns transient with every source held, which ignores a `.nodeset`, and in it the latch settles to one side (low at every corner in the front-end pattern bench). Each of their transients prints at 10 ps or more, because ngspice's first time step is a hundredth of the print step and a 10 fs one stopped the model bench's decks at the supply bond.

The eight block benches (`serialiser_boundary`, `pulse_ontime`, `tx_pulse`, `frontend_pattern`, `clock_doublet`, `strobe_delay`, `rx_clocking`, `clock_mismatch`) keep each die on its own package and load each block with its next stage. Rows of the project's own in `signoff/echocoil.toml` hold their figures at every corner on the plan's budgets: the narrowest serialiser pulse (at least 700 ps), an on-time of 330 to 420 ps at some width code, ISI one UI after the lobe (at most 10%), no pattern error of 010 and 101 on even and odd UIs, no missed clock edge and a duty error of at most 20 ps for the corner's own, a slow and a fast transmitter's clock doublet, a monotonic strobe line, the quarter-rate phases at the deserialiser's port at least 150 ps from any NRZ change, and the samplers' own data input at least 225 ps before and 75 ps after their local phase edges (rx_clocking and the lane). The clock_mismatch bench runs the forwarded clock path as the lane wires it over 20 mismatch samples a corner, at the trained strobe code and at code 32, and its three rows (ck within a UI of its main lobe, no stalled comparator clock, even/odd spacing within 50 ps) stand open.

## Deviations from the plan

| Plan | Design | Reason |
|---|---|---|
| coil of 4 turns | 5 turns, 6.3 um trace space | 4 turns of 5 um trace in 300 um reach only 10.3 nH at the minimum TopMetal2 space |
| k of 0.22 across 80 um | coil model raised to a magnetic spacing of 101.8 um, where the Neumann sum gives 0.22 | the sum gives 0.283 at 80 um; the couplings to the aggressors and the clock are computed at the same spacing, and the capacitance between the dies uses the real 80 um |
| `nrz_latch set_even set_odd reset_even reset_odd nrz` | adds `ck_even ck_odd` | a comparator output counts only while its own clock is high, because the StrongARM outputs take 200 to 350 ps to return to zero |
| `rx_frontend ... vdd vss` | `vdd_termination vdd_comparator vdd_latch vss` | the three supplies are joined at the pads, and apart in the block so that each block's power can be read |
| one `hbridge` and `pulse_generator` for data and clock | `hbridge` and `pulse_generator` for the data lanes, `clock_hbridge` and `clock_pulse_generator` for the forwarded clock | a bridge shaped for a flat data lobe cannot give the clock's full-strength 100 ps pulse; the clock's bridge is the data bridge's step 0 and low sides at the clock's sizes with its three unit rails merged, 13 transistors against 51, since the clock pulse is over before a slewed step would switch and its strength is fixed; the clock's pulse generator is the data one's edge detector at larger sizes with a fixed on-time near 115 ps at typical and no width code |
| clock receiver with hysteresis near 0.6 of the lobe | fixed trip on a gain-controlled lobe, with two slow loops that take the stage and detector offsets out at the input gates | a fixed hysteresis followed the return lobes over the range of lobe amplitudes met at the corners, and without the loops a few mV of mismatch left a detector resting at its trip |
| self-biased inverter termination near vdd_rx/2 | rppd divider at 0.65 of vdd_rx, decoupled by 1 pF | at 0.58 V the StrongARM's nmos pair was starved at slow and decided too late |
| trim on the StrongARM's input width with a 16-step sign segment | sign-magnitude trim, magnitude segments on both sides and the sign selecting the side | the first trim jumped 9.6 mV between codes -1 and 0 |
| offset calibration on the training pattern | the training pattern opens with 768 quiet word cycles in which the receiver calibrates | at fast the strobe's code 0 lies inside the eye, and calibration on data left up to 12 mV of offset |
| one width code a corner set by the user | the model picks the width code with the widest window at its corner | no single code keeps the on-time inside 330 to 420 ps at every corner |
| pulse peak at the lane's width code | the smallest peak over the four width codes | the row needs no choice of width, and the bench reports it even when the forwarded clock path fails |
| `strobe_line ckin code0..code5 ckout vdd vss`, a row and column decode | `strobe_line ckin on1..on63 ckout vdd vss`, one switch a segment, with a registered thermometer decode in `lane_logic` (`strobe_thermometer`, port `strobe_on`) | about 100 of the decoded line's 264 devices were static decode, which ngspice evaluates at every time point of every model and lane run, while in the logic it costs 63 flip-flops; a one-code step still changes exactly one enable, so the line sees no glitch and stays monotonic by construction |
| two aggressor transmitters in the lane | two aggressor coils driven at both terminals, through the bridge's idle output resistance, with the transistor transmitter's recorded open-circuit terminal voltages, one rise or fall record (the model bench's pulse run at the lane's width code and corner) at each of their transitions | the two transmitters were 174 of the lane's 1045 transistors, evaluated at every Newton iteration, and the lane has to stay near 2.5 CPU s a bit; run against a transistor aggressor on the same channel (`make aggressor-replay` on lane runs of commit a0e6345 at each corner, with the dies apart), the replay's peak crosstalk at the comparator input was 4.28, 3.66 and 4.54 mV against 4.36, 3.73 and 4.63 mV at typical, slow and fast, at most 0.75 mV apart at any instant, and the model's crosstalk rests on the same transmitter figures |
| a trim DAC with a swapped sign as the trim fault | the trim buses of two comparators crossed at the front end's top level, in the schematic and the layout alike (`tests/faults/trim_crossed.patch`), which the offset row catches | the simulated comparator is now the drawn one, so a fault in the schematic alone no longer reaches any bench, and the sign switches' gate routes lie deep inside the drawn StrongARM cell, where a patch would have to redraw them; a slip at the block's top level is the place where a layout and its schematic go wrong together |
| `status[7:0]` | `status[9:0]`, with bits 8 and 9 also in register 0x14 | a training step that waits 2048 cycles for the grant sets bit 8, and a margin scan that runs 8192 cycles stops and sets bit 9, so a grant that never comes ends in a flag rather than a hang |
| a drift limit fixed in the logic | register 0x15 holds the drift limit (reset 9 counts, the `DRIFT_LIMIT` parameter) and bit 0 of register 0x16 switches the drift monitor | the smaller window margin (94.9 ps, early at slow) less one count is 9.6 counts on the ring's slope at slow, where a count is worth 8.97 ps of the receive clock path, but 23.8 counts on the mean slope between fast and slow (`make drift-limit` on the model bench runs `/work/runs/model_final_fast` and `model_final_slow`, schematic, the same figures as the CI run of commit 5bd5d4f); a user who knows the die's temperature range can widen it, and a user who must hold the strobe still can switch the monitor off |
| threshold step within 400 cycles | time-out of 640 cycles for the threshold step | the step first walks the strobe back from the last coarse code, up to 60 cycles, and at slow the quiet band can leave codes above the floor dirty before the five-probe search |

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block, and the parent `rx_frontend` |
| layout/ | the front end's Magic Tcl layout script, the GDS step that adds the resistors' EXTBlock, the finger merge of its extraction, and the layout plot |
| channel/ | the coupled-coil model and the script that computes it from the coil geometry |
| benches/ | block benches (ngspice decks with their reduction scripts), the die packages and pads (`package.sp`), the model, lane, offset and logic benches, the logic's testbench and lane stand-in under benches/logic/, and the behavioural stand-ins (`lane.py --standin`) that the lane deck was first run on |
| model/ | Python package: the lane model (received pulse, peak-distortion eye, pulse-link estimate, the logic's table), PRBS7, the lane measurements and the raw-file reader |
| rtl/ | the lane logic in SystemVerilog, top `lane_logic`, with each crossing's constraints beside its module |
| flow/ | the script that runs the stock OpenROAD flow on `lane_logic`, its configuration, the SDC head and the report script |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review, crossed-corner runs, design failures, attempts at missed limits, the channel plot and the layout plot |
| tests/ | unit tests; project-written inputs go in tests/cases/, outside files in tests/fixtures/ |
