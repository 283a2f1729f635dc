Design review
=============

The lane plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the ten faults below, each with a failing case. The table gives the fix that the design carries and the test or run that covers each one. Where a test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Comparators whose outputs hold a decision for a whole 1.6 ns clock period keep ``set_even`` and ``reset_odd`` high together through the UI after an isolated bit (010 on an even UI). A behavioural count gives 32 errors in 253 PRBS7 bits.
     - high
     - The StrongARM outputs are return to zero and drive ``nrz_latch``. Each is valid only in its own evaluation half. The held decision ``dec`` feeds only the calibration mux.
     - Bench ``frontend_pattern`` (010 and 101 on even and odd UIs, transmitter and channel as transistors), run at typical, slow and fast. The lane's ``prbs_typical`` row.
   * - 2
     - A bridge at full strength from the start gives a lobe that decays as exp(-t R/L). With 1.5 pJ/bit of coil current the lobe stays above 0.4 S for only 117 ps, a window of 0.06 to 0.1 UI.
     - high
     - The H-bridge turns its segments on one after another within the on-time, so the coil current ramps nearly linearly and the lobe stays flat. Coil current is budgeted at 2.0 pJ/bit.
     - Bench ``tx_pulse`` (lobe flatness, return lobe, energy a transition). The lane's ``energy`` row. The model bench's ``pulse_peak`` row (met) and ``window`` row (missed at every corner, see ``doc/attempts/window_slow.md``).
   * - 3
     - An on-time from a delay chain follows process by about 2x. 300 ps at typical becomes about 230 ps at fast, and the window row fails there. A longer chain gives over 30% ISI at slow.
     - high
     - The on-time comes from an RC delay of rppd and cap_cmim, 330 to 420 ps at every corner, with a 2-bit width code.
     - Bench ``pulse_ontime`` at typical, slow and fast. The model bench measures the coil current at all four width codes at its corner, and the model runs the lane at the width code with the widest window.
   * - 4
     - The pulse-link estimate compared against zero passes wherever the raw pulse exceeds about 2.25 N. It gives 0.35 UI on paper while the comparators at a 30 to 45 mV threshold see 70 to 120 ps.
     - high
     - S in the estimate is the distance from the trained threshold, in transition and quiet UIs. The agreement rows compare the model's noiseless eye with the eye folded from the lane at the same threshold. For the comparison the model predicts the lane's own runs (its bit streams and aggressor phase, superposed from the model's transition responses, which sum the current at both coil terminals through each terminal's transimpedance), while the window row keeps the worst ISI and crosstalk.
     - ``tests/test_model.py`` (a flat lobe whose window is worked by hand, a low flat lobe with no window, the worst polarity and half in both orders). The lane bench's ``window_agreement`` row, which folds the eye from the lane's comparator input at the trained threshold (``model/lane_eye.py``, ``model/lane_prediction.py``, ``tests/test_lane_eye.py``, ``tests/test_model_lane.py``). ``make bathtub`` counts the comparators' PRBS7 errors at each strobe code across the eye on the transistor lane: at slow the error-free codes span 151.8 ps around the model's 129.3 ps window, at fast 232.6 ps against its 203.0 ps window (README).
   * - 5
     - Threshold setting before strobe training sets a threshold below the ISI band at fast and times out a healthy link at slow. A bounded search also ends whatever it sees, so the weak-code time-out never fires.
     - high
     - Training runs offset calibration, a coarse strobe sweep at a 20 mV floor, a threshold search that passes only at or above the floor, fine strobe training, a threshold re-centre and word alignment. The threshold step's time-out (640 cycles) covers the strobe's walk back from the last coarse code and up to six dirty codes above the floor, because at slow the quiet band can leave the floor dirty.
     - Logic bench cases ``bringup``, ``weak_code`` (flagged time-out of the threshold step) and ``slow_copies``. The model bench's ``training`` row at every corner.
   * - 6
     - Re-latching the whole nibble on ck180 races the 4:1 mux, whose window boundary is ck180 itself. About one nibble in four shows a 100 to 250 ps runt that fires both an up and a dn pulse.
     - medium
     - The nibble is re-latched in two halves on staggered phases, so no retimed bit changes near its own window.
     - Bench ``serialiser_boundary`` (narrowest dout pulse over boundary patterns), run at typical, slow and fast.
   * - 7
     - 64 decisions a step, four comparators, five steps, 20 samples and three corners cost 64 to 160 CPU minutes, against a 30 minute CI.
     - medium
     - The offset bench takes one decision a step, since ngspice adds no noise. The 64-decision average stays in the RTL and the model.
     - Bench ``offset`` (one decision a step, 20 mismatch samples at each corner). Its CPU time is in the CI log.
   * - 8
     - A clock lane that reuses the 300 ps data pulse has a return lobe of 0.34 to 0.80 of its main lobe. A hysteresis near S/2 then flips on the return lobe at some corners.
     - high
     - The clock lane has its own on-time of about 100 ps, which keeps the return lobe under 0.36 S, and the clock receiver's hysteresis sits near 0.6 S.
     - Bench ``clock_doublet`` (missed edges, duty error) at typical, slow and fast, with the transmitter at the receiver's corner. Crossed transmitter and receiver corners are not run yet.
   * - 9
     - Logic on the forwarded clock never leaves reset when the transmitting die comes up late, and a transmitter reset during training freezes the sequencer.
     - medium
     - The logic runs on each die's own word clock. The 4:8 stage writes an asynchronous FIFO, and a forwarded clock with no FIFO writes for 64 cycles sets a flag and restarts training when it returns.
     - Logic bench cases ``late_clock``, ``tx_reset_training`` and ``tx_reset_trained``.
   * - 10
     - The dividers start in any of 8 phases, and a self-synchronising PRBS7 checker passes at every word offset, so the lane can report trained with its words rotated.
     - medium
     - The transmitter sends the alignment word 0xF0 every 128 words during training, and an alignment step bit-slips the 4:8 stage.
     - Logic bench cases ``word_offsets`` (all 8) and ``frame_phases``.

Second review
-------------

A second reading of the plan and the specification found six more cases. None was simulated when it was found. Each held for the plan as written, so each is kept here with the rule that the design now carries.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The strobe is trained once. Trained at -40 C and 1.26 V and then run at 125 C and 1.14 V, an open-loop strobe line moves by a large share of the 740 ps that separates its mid code at the fast and slow corners, and the window is only about 240 ps wide.
     - high
     - A ring of strobe-line cells is counted against ``clk_word``, and the strobe code steps as the count drifts.
     - The strobe_ring block (22 strobe line stages) runs in the model bench at every corner, which prints its period, its count over 256 cycles and the strobe position; the drift limit of 9 counts comes from those figures (``doc/attempts/strobe_ring.md``). Logic bench case ``corner_drift`` moves a link trained on the model's typical table to its fast table during traffic and ends in one retrain with no word error after it. ``make drift-run`` trains at -40 C and 1.26 V and carries data at 125 C and 1.14 V, and the reverse: 4096 of 4096 words wrong with the drift monitor off, none with it on after one retrain (datasheet, drift section).
   * - 12
     - A self-synchronising PRBS7 checker sees no error in a stream of zeros, so a dead cell of the margin scan, or a dead strobe code, reads as clean when the latch holds 0.
     - high
     - The checker reports saturated errors after 16 consecutive zeros. The lane bench itself compares with the bits sent, never with the PRBS7 rule, so a dead link shows about half its bits in error.
     - ``tests/test_measure.py`` (dead link held at 0 and at 1) and the logic bench cases ``dead_link_0`` and ``dead_link_1``, whose checker saturates at 255 errors.
   * - 13
     - Nothing tells the transmitting die to send the training pattern. A receiver reset alone, or a clock-loss restart, trains against payload and fails.
     - high
     - A training-request output on the receive side and a matching input on the transmit side, joined by the user's control path. The pattern is sent while it is asserted, during margin scans too.
     - Logic bench case ``rx_reset``, and ``margin_scan``, which trains and scans while the transmitting die sends the pattern on request.
   * - 14
     - Word alignment comes last, so fine strobe training counts the alignment word as errors. A perfect eye shows 16 false failures in 64 codes, and the strobe can be placed about 100 ps off centre.
     - medium
     - Words are aligned at the best coarse strobe, before fine training, and the checker then skips the alignment word by frame count with one spare word on each side.
     - Logic bench cases ``frame_phases`` and ``bringup`` (the trained code against the true eye centre of the table).
   * - 15
     - The window estimate keeps tau at the full on-time and N at 1.5 mV, so it hardly charges for jitter and a noiseless eye of about 250 ps meets the 0.3 UI row.
     - high
     - The estimate uses N of 10 mV and removes 7 tau_j (35 ps) from each end of the span before it reports the window.
     - Superseded by finding 18 below: N inside the log is the rms sigma from a .noise run, and a separate margin S - C of 7.03 sigma keeps a low flat lobe out. ``tests/test_model.py`` and the model bench's ``window`` row.
   * - 16
     - The pulse-peak row is taken from the model's own pulse, so a transistor lane 8 mV under the limit can pass both that row and the 20% agreement row.
     - high
     - The row is measured at the comparator input in a transistor deck at code 7 with the extracted front end. The model's peak serves only the agreement row.
     - The model bench's ``pulse_peak`` row, measured at the comparator input of a transistor deck (pulse_generator, hbridge at code 7, channel and rx_frontend) at every width code, the smallest taken. The model's own peak serves only the lane's ``peak_agreement`` row. The front end is not drawn yet, so the row is met on the schematic.

Review of the revised plan
--------------------------

After the first transistor lane the plan took in cases 11 to 16 and the strobe ring. A review of the revised plan found five more cases, numbered on from this table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The strobe range holds about three copies of the eye at slow and 1.3 at fast. A retrain over all 64 codes can pick the copy one UI away, every word then shifts by a bit, and the self-synchronising checker still passes.
     - high
     - Fine training, every retrain and every drift step stay within half a UI (register ``ui_codes``) of the code at which the words were aligned. Past either end of the range the strobe moves to the neighbouring copy and the 4:8 stage slips one bit.
     - Logic bench cases ``slow_copies`` (three copies, and a first copy cut at code 0), ``range_end_slip`` (the fast table's eye carried past code 0 ends on the next copy at code 45 with one bit of slip and rx_word equal to tx_word), ``slow_drift_slower`` and ``slow_drift_faster``. The hop to the copy below code 63 is not exercised by any case.
   * - 18
     - With N at 7.03 sigma inside the log, a 70 mV lobe at slow gives a window of 93 ps, and none at 60 mV.
     - high
     - N inside the log is the rms sigma of termination and comparator from a .noise run. A separate voltage margin S - C of at least 7.03 sigma keeps a low flat lobe out.
     - ``tests/test_model.py`` (a low flat lobe at 3.3 sigma has no window, a flat lobe's window worked by hand). The model bench prints the sigma and tau_j that it assumes.
   * - 19
     - A reset of the transmitting die alone is invisible to the receiver, because the forwarded clock does not pass through the logic.
     - high
     - The transmitting die holds ``clock_enable`` low during its reset and for 128 word cycles after it. The receiver flags the lost clock and trains again, word alignment included, when it returns.
     - Logic bench cases ``tx_reset_training`` and ``tx_reset_trained``.
   * - 20
     - The return lobe is as large as the main lobe, and an exponential tail would leave 17.5% at the next strobe.
     - medium
     - Checked on the transistors. The model's peak distortion carries the measured tail.
     - Bench ``tx_pulse``: 2.8%, 5.1% and 7.8% one UI after the lobe centre at slow, typical and fast (``doc/attempts/return_lobe_fast.md``). The model takes its cursors from the measured coil current.
   * - 21
     - The ring reference is taken only in training, so a die that settles at a new temperature retrains every 0.42 ms against a stale reference.
     - medium
     - A new reference count is taken at the end of every retrain.
     - Logic bench cases ``corner_drift`` and ``drift_retrain``: one retrain and none at the next check. Case ``drift_limit`` holds the strobe when register 0x15 is written above the count change.

Review of the trained lane
--------------------------

After the lane trained itself on the model and carried PRBS7 at every corner, its netlists, decks and logic and a CI run on a clean clone were reviewed, and twelve more cases were found. Each row names the run that covers it. Figures are from the schematic blocks, with the receive front end as its extracted layout since it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - No deck had a pad. Every deck tied the receiving die's ground to the transmitting die's through a 0 V source, some receive-side sources were referred to the transmitting die's ground, the offset bench powered the receive clock buffers from the transmit supply, and every supply was ideal at the block pins.
     - high
     - Each die's bench supply reaches the die through its own package (two supply and two ground bonds of 1.5 mm, pads of 240 fF, ``benches/package.sp``) and the on-die ``decoupling`` block (300 pF of gate oxide, and 900 pF behind 1.5 ohm of rppd that damps the bond resonance). The transmitting die's blocks sit on their own ``vss``. The forwarded clock, the phases and the bench clocks enter through 50 ohm, a bond and a pad, then a kit buffer on the die. Receive-side sources are referred to ``vss_rx`` and ``vdd_rx``. The two grounds meet only at the bench reference, through the two packages.
     - Every deck (lane, model, offset and the seven block benches) at every corner. The lane prints the droop of vdd at the bridge and of vdd_rx at the front end. ``make ground-offset``: the receiving die's ground 200 mV off, DC and in 100 ps steps every 50 ns, at typical (``doc/attempts/supply_droop.md``). Unit tests of the decks' topology.
   * - 23
     - The nibble entered the lane from behavioural sources with no source impedance, and the aggressor coils were held at their replayed terminal voltages through 0 ohm, so the current that the victim induces in them saw no bridge.
     - medium
     - The nibble passes through kit buffers on the transmitting die. Each aggressor terminal is driven through the bridge's idle output resistance, fitted on the pulse run at the lane's width code, by the recorded terminal voltage plus the recorded current times that resistance.
     - The lane at every corner prints ``aggressor_ohms``. ``make aggressor-replay`` on a lane run at each corner: within 1 mV of a transistor aggressor.
   * - 24
     - The offset bench gave each comparator its own coil and termination and clocked all four together, and the threshold and aperture decks fed six comparators from 50 ohm sources. In the front end four comparators share rx_p and rx_n, and one phase's precharge kick lands in the other's aperture.
     - high
     - Offset, threshold step, trim step and aperture are measured on one ``rx_frontend``, fed through the coil model and its termination by a test current across the receive coil (or in the transmit coil for the aperture), with ck_even and ck_odd from ``clock_buffers``. The bench reads the actual comparator input at each decision. The offset bench runs the logic's search with the clock running, so the other three comparators clock as in calibration.
     - The ``offset`` row at every corner over 20 mismatch samples. The model bench's threshold and aperture figures. The same decks now simulate the drawn block's extraction.
   * - 25
     - The trim reached 16.5 mV on the inp side and about 30 mV on the inn side, and comparators needed +14 or +15 of 15 steps in one sample of 20 at each corner, about 3.7 sigma of the pair.
     - high
     - Each sign switch has its own matched driver, so both sides step alike, and every magnitude bit is made of identical 1 um fingers, one a step. In the wired front end the trim reaches 41.5, 31.4 and 47.6 mV on either side at typical, slow and fast, 5.9, 4.2 and 6.8 sigma of the comparator's untrimmed offset (7.00, 7.45 and 6.99 mV). 5 sigma at slow is not reached and stands in ``signoff/pending`` with its attempts (``doc/attempts/offset_trim_range.md``).
     - The offset bench prints every sample's trim codes and ``trim_at_end``, the count at the end of the range, held at zero by the row ``trim_at_end`` at every corner.
   * - 26
     - ``XMDH`` was one 4.65 um dummy carrying the perimeter of five devices, and ``XMH0`` and ``XMH1`` were narrower than a contact with its enclosure, so the kit's generator would draw them as dogbones and the extracted dn would be heavier than dp.
     - high
     - The threshold bank is built of 0.3 um by 1 um units, and five dummies on dp mirror its five devices one for one with their gates off. No device is narrower than 0.30 um, the width below which the kit's Magic generator draws a dogbone, and every drain and source takes the generator's geometry (0.34 um for a contacted end, 0.38 um for a shared one).
     - The drawn front end passes LVS with these devices, and the offset and model benches simulate its extraction, in which dp and dn carry 24.7 fF of wiring each.
   * - 27
     - A retrain searches within half a UI of the code set at word alignment, which no fine pass moves, so a drift of +13 codes on the slow table ends on the eye's copy one UI away with rx_word shifted by a bit.
     - high
     - ``aligned_code`` follows the trained code at the end of every fine pass, and a sweep whose best run is cut by its own window is repeated around what it found. Before the threshold re-centre the sequencer then looks for the alignment word in the words at frame positions 127, 0 and 1. Found one bit early or late, the strobe sits on a copy of the eye one UI away, so the slip moves by one bit (a hop). The eye's position alone cannot decide the hop, because on the slow table (22 codes a UI) a move of +13 codes leaves the same copies in the window as a move of -9.
     - Logic bench cases ``slow_drift_slower`` (+13 codes, retrained from strobe 12 and slip 2 to strobe 20 and slip 1) and ``slow_drift_faster`` (-12 codes, to strobe 24 and slip 2), each comparing rx_word with tx_word over 1024 words. Without the fix the +13 case ended at strobe 19 with slip 2, and rx_word was tx_word shifted by a bit while the checker read 0 errors.
   * - 28
     - The step timer stops while train_grant is low and the margin scan has no step limit, so a grant that never comes hangs bring-up with no flag.
     - medium
     - A training step that waits 2048 cycles for the grant and its preamble stops with that step in status bits 3:1 and status bit 8 set. A margin scan stops at 8192 cycles, restores the trained codes and sets scan done with status bit 9. Bits 8 and 9 read as bits 0 and 1 of register 0x14.
     - Logic bench cases ``grant_bringup`` (flagged 2119 cycles after reset, then a restart with the grant back trains) and ``grant_scan`` (flagged 8194 cycles after the scan request with the trained codes restored and payload clean, then a scan with the grant back ends normally).
   * - 29
     - The ring counter and its reset run on ring, a fourth clock, and the constraint comments use set_max_delay -datapath_only, which OpenSTA refuses.
     - medium
     - The constraint comments of ``ring_counter`` and ``rx_gearbox`` name ring as a clock (its period taken by the flow from strobe_ring's figures) and bound the ring count, the FIFO pointers and the FIFO storage with set_max_delay -ignore_clock_latency and set_false_path -hold. Each reset synchroniser's assertion is a false path, and no clock pair is declared asynchronous, since that would override the max delays. Each crossing keeps a source half and a destination half on their own clocks and resets.
     - The flow bench gathers every constraint comment of ``rtl/`` into the SDC that it hands the stock OpenROAD flow, with ring at 2.5 ns against strobe_ring's 2.80 ns at fast, and fails where a pattern matches nothing; the comments now name the flat netlist's registers, because synthesis renames the nets between them (``doc/failures/flow-crossing-net-names.md``).
   * - 30
     - The timing budget has no term for supply noise on the receive clock path.
     - medium
     - The model bench runs the receive clock path (clock receiver, strobe line at the trained strobe code, clock buffers, with the front end as their load) at vdd_rx and 10 mV above it, and prints the shift of the strobe edges as ``clock_path_ps_per_10mv``: -33.2, -52.9 and -16.4 ps at typical, slow and fast (the edges come earlier as the supply rises). The data reach the comparators through the coils, so this shift moves the strobe against the eye one for one. The window takes it as a timing term: the shift for 2 mV of vdd_rx noise, peak to peak, comes off the window, half at each edge, and the lane's row ``window_supply_noise`` holds its largest vdd_rx droop at the front end within those 2 mV.
     - Model bench figure at every corner, in the README's results table. Unit test of the shift's sign and scale.
   * - 31
     - Block benches loaded blocks with ideal capacitors and resistors where the next stage exists, and three comments contradicted their devices.
     - low
     - ``frontend_pattern``'s nrz drives the deserialiser, ``clock_doublet``'s ck drives the strobe line and clock buffers and its data coil the termination, and every other load is the next stage or a kit cparasitic with its reason. The forwarded clock's pulse generator is its own block, ``clock_pulse_generator``. The comments on ``clock_buffers`` XMN4, the clock receiver's common mode and ``nrz_latch``'s stacks now describe their devices.
     - The seven block benches at every corner in CI.
   * - 32
     - tau_j counts only the clock receiver's lobe detectors, and the strobe line, the clock buffers and both transmit paths are left out.
     - high
     - tau_j is the quadrature sum of every stage's jitter: each stage is held at its switching point for a .noise run, and its output noise over its output slope in the clock path run is its jitter. The stages are the serialiser's, the pulse generator's and the bridge's drive for the data, the clock pulse generator's and the clock bridge's drive for the forwarded clock, the clock receiver's lobe detectors, the strobe line's stages at the trained strobe code and the clock buffers' worse phase. tau_j is 1.79, 2.75 and 1.15 ps at typical, slow and fast, against 1.18, 1.46 and 0.91 ps from the detectors alone, and the strobe line gives 1.19, 2.09 and 0.56 ps of it.
     - Model bench figures ``tau_j_transmit_data_ps``, ``tau_j_transmit_clock_ps``, ``tau_j_clock_receiver_ps``, ``tau_j_strobe_line_ps``, ``tau_j_clock_buffers_ps`` and ``tau_j_ps`` at every corner, and the window row, which stays in ``signoff/pending``. Unit tests of each measurement and of the sum.
   * - 33
     - ``signoff run`` ran no block bench, since no row used them, so the review's block cases were held on no landing.
     - medium
     - Rows of the project's own in ``signoff/echocoil.toml`` on the plan's budgets at every corner: narrowest serialiser pulse, on-time reach, ISI one UI after the lobe, front-end pattern errors on even and odd UIs, missed clock edges and duty error for the corner's own, a slow and a fast transmitter's doublet, a monotonic strobe line, the deserialiser's sampling margin and the even and odd strobe spacing.
     - The block benches in CI at every corner.

Review of the built lane
------------------------

A review of the whole lane at one commit reran the model on its CI run's figures and found four more cases (rows 34 to 37). Rows 38 to 40 come from later runs of the transistor blocks with the drawn front end, the whole slow lane and the kit's mismatch models. Figures of rows 34 to 37 are from the model on the schematic blocks with the receive front end as its extracted layout, from the model bench runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The window row turned a threshold code into code times step, without the comparator's threshold at code 0 (6.28 mV at slow), and judged the model's own choice of code, not the logic's. At slow the row read 0.2599 UI at 33.4 mV, while the lane ran at 45.22 mV, where the same figures give 0.1616 UI. The logic's threshold was the midpoint of the quiet band and the lobe, which lower codes beat once the zero term is counted.
     - high
     - Every code becomes zero + code × step (the analysis, the model's prediction, the table, now format 2, the stand-in and the testbench), and the window row is judged at the code the logic trained, with its trained trims in each comparator's offset, since calibration at code 0 takes part of the zero term back at slow. The logic now takes the threshold as DDR4 reference-voltage training does: the code whose clean strobe span, held over the codes either side, is widest, so it keeps a code of voltage margin each way. The model predicts the same rule.
     - Model bench row ``window`` at every corner (0.4070, 0.3067 and 0.4163 UI at typical, slow and fast in the model bench runs of commit ac1754a, ``build/runs/d6_CORNER``), the lane's own row ``window_threshold`` (the row's threshold equals the lane's logged one), logic bench cases ``widest_threshold`` and ``held_threshold``, unit tests of the zero term and the rule.
   * - 35
     - The drift limit of 4 counts was a quarter of the window at the wrong threshold. At the lane's threshold the trained strobe had 46.6 ps of early margin, and the monitor fired at 34 to 69 ps.
     - medium
     - The model bench prints the early and late margins from the trained strobe to the window's edges, and ``make drift-limit`` takes the smaller margin of both corners less one count, at the ps per count of the slower ring. On the model bench runs of commit ac1754a the smaller margin is 104.8 ps, early at slow, and at 8.91 ps a count the limit is 10.8 counts, so register 0x15 resets to 10.
     - ``make drift-limit``, logic bench case ``drift_limit``.
   * - 36
     - At slow the strobe trained on code 23, so about 0.9 ns of strobe line sat in the clock path, where a copy of the eye lay one UI earlier: 2.09 of the 2.75 ps of tau_j and -52.9 ps per 10 mV of vdd_rx.
     - medium
     - After the re-centre the logic moves to the copy one UI earlier wherever its held span fits at code 0 or above, even when the line's end cuts its clean span, and confirms the word alignment there with the slip moved by a bit. The model bench prints tau_j and the supply sensitivity at the trained code and on the copy one UI away at every corner.
     - Logic bench cases ``earliest_copy`` and ``cut_copy``, and the model bench's ``other_copy_*`` figures: at slow the strobe now trains at code 3, with tau_j 2.28 ps and -38.1 ps per 10 mV, against 2.77 ps and -53.0 ps on the copy at code 24 (``build/runs/d6_slow``).
   * - 37
     - Transient decks on the packaged supplies stopped at their first time step after small changes of coupling or on-time, so the lane pitch and the fast on-time could not be run at fast.
     - high
     - Every transient deck that starts on the packaged supplies starts from a held-source transient (``optran``, as the lane deck does) and prints at 10 ps, so its first step is 100 fs. ngspice takes a hundredth of the print step as the first step, and the 10 fs step of a 1 ps print step failed with the transmitting die's MOS decoupling.
     - ``make deck-start``: the pulse deck at every width code and the clock supply deck at every strobe code, at slow and fast, with the lanes at 450 and 590 um, 272 decks, every one to its end (run ``build/deck_start``, 151.7 CPU minutes). The block benches at every corner in CI.
   * - 38
     - Trim 0x10 flipped 8 to 12 mV above 0x00 in the extracted front end, beyond the offset bisection's bound.
     - high
     - Shorter switch contacts, each side rail beside both pair drains, tail beside dn.
     - Row ``trim_sign_jump``, full-span offset bisection.
   * - 39
     - At slow the samplers' data input changed 44 to 100 ps before their edges, and the lane lost a bit.
     - high
     - Each phase passes four inverters inside the deserialiser.
     - Rows ``deserialiser_data_setup``, ``deserialiser_data_hold``, ``lane_data_setup`` and ``lane_data_hold``.
   * - 40
     - Under mismatch the clock receiver trips on the return lobe, displacing or stopping the comparator clocks.
     - high
     - Two slow loops take the stage and detector offsets out at the input gates.
     - Bench ``clock_mismatch``; spacing stays open for the strobe line.

Block cases in CI
-----------------

Findings 1, 3, 6 and 8 are held by rows of the project's own on the block benches, at every corner, in ``signoff/echocoil.toml``. The figures below are from the CI run of commit f9910c9, on the schematic blocks with the receive front end as its extracted layout, with each die on its own package.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 14 14 14

   * - #
     - Bench
     - Figure (limit)
     - typical
     - slow
     - fast
   * - 1
     - ``frontend_pattern``
     - wrong bits of 010 and 101 on even and odd UIs, transmitter, channel, front end and deserialiser as transistors (0)
     - 0
     - 0
     - 0
   * - 3
     - ``pulse_ontime``
     - on-time at the width code nearest 375 ps (330 to 420 ps)
     - 365.3 ps, code 1
     - 406.3 ps, code 0
     - 347.8 ps, code 3
   * - 6
     - ``serialiser_boundary``
     - narrowest dout pulse (at least 700 ps) and bit errors (0)
     - 777.7 ps, 0
     - 768.7 ps, 0
     - 788.7 ps, 0
   * - 8
     - ``clock_doublet``
     - missed clock edges (0) and duty error (at most 20 ps) for the corner's own transmitter and a slow and a fast transmitter's doublet
     - 0; 1.8, 3.1, 3.3 ps
     - 0; 0.3, 6.1, 6.2 ps
     - 0; 2.5, 3.0, 2.8 ps

The slow and fast transmitters' doublets are bench waveforms shaped on this bench's own slow and fast runs, because one deck runs one process corner. The clock doublet's return lobe is 0.235, 0.357 and 0.143 of its main lobe at typical, slow and fast, against the plan's 0.36. The same benches at the crossed corners are in ``doc/crossed_corners.md``.
