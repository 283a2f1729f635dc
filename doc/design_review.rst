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
     - ``tests/test_model.py`` (a flat lobe whose window is worked by hand, a low flat lobe with no window, the worst polarity and half in both orders). The lane bench's ``window_agreement`` row, which folds the eye from the lane's comparator input at the trained threshold (``model/lane_eye.py``, ``model/lane_prediction.py``, ``tests/test_lane_eye.py``, ``tests/test_model_lane.py``).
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

A second reading of the plan and the specification found six more cases. None was simulated when it was found. Each held for the plan as written, so each is kept here with the rule that the design now carries. Case 11 waits for the strobe ring and stands in ``signoff/pending``.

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
     - Logic bench case ``drift_retrain`` (the RTL counts a ring against ``clk_word`` and retrains once). The strobe_ring block and the run that trains at one extreme of temperature and supply and carries data at the other are not built yet (``logic_strobe_tracking``).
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
     - Logic bench cases ``slow_copies`` (three copies, and a first copy cut at code 0) and ``drift_retrain``. The hop to the copy below code 63 is not exercised by any case.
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
     - Logic bench case ``drift_retrain``: one retrain and none at the next check.

Runs of findings 1, 3, 6 and 8
------------------------------

Each bench below was run once at each corner with ``signoff sim signoff/echocoil.toml BENCH --corner CORNER`` on commit 35eebd8 (the serialiser and pulse_ontime benches and their blocks are unchanged since commit ad34013, on which they ran). Every figure is from the schematic (hand-written netlists with estimated wire loads). These benches carry no row of the specification, so ``signoff run`` does not run them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 14 14 14

   * - #
     - Bench
     - Figure
     - typical
     - slow
     - fast
   * - 1
     - ``frontend_pattern``
     - pattern errors in 60 bits of 010 and 101 on even and odd UIs (transmitter, channel and front end as transistors)
     - 0
     - fails: an nrz change comes more than 0.75 UI after its strobe edge
     - 0
   * - 1
     - ``frontend_pattern``
     - longest overlap of a set and a reset input at the latch, ps (harmless, because the latch counts each input only while its own clock is high)
     - 86.5
     - 118.0
     - 65.0
   * - 1
     - ``frontend_pattern``
     - strobe edge to nrz change, ps
     - 291
     - over 600
     - 191
   * - 3
     - ``pulse_ontime``
     - on-time at width codes 0, 1, 2, 3 (worst of up and dn), ps
     - 312, 357, 400, 444
     - 401, 459, 510, 568
     - 243, 277, 308, 340
   * - 3
     - ``pulse_ontime``
     - width code inside 330 to 420 ps
     - 1 (357 ps)
     - 0 (401 ps)
     - 3 (340 ps)
   * - 6
     - ``serialiser_boundary``
     - narrowest dout pulse, ps (at least 700)
     - 772
     - 757
     - 773
   * - 6
     - ``serialiser_boundary``
     - bit errors over the boundary patterns and 48 PRBS7 bits
     - 0
     - 0
     - 0
   * - 8
     - ``clock_doublet``
     - missed or extra clock edges, about 36 edges (transmitter at the receiver's corner)
     - 0
     - 0
     - 0
   * - 8
     - ``clock_doublet``
     - duty error, ps (at most 20)
     - 8.3
     - 9.2
     - 2.2
   * - 8
     - ``clock_doublet``
     - return lobe over main lobe of the clock doublet (under 0.36)
     - 0.23
     - 0.34
     - 0.14

Finding 1 holds at typical and fast. At slow the front end misses, because the main lobe there is short and the first-cut StrongARM decides slowly, which is the same miss as the lane's row prbs_corners at slow. Finding 3 holds at every corner with the corner's own width code. Finding 8 is covered with the transmitter at the receiver's own corner only; crossed transmitter and receiver corners are not run yet.

The transmitter, the StrongARM, the termination and the serialiser have changed since those runs. On the current blocks (``signoff sim`` at each corner) ``frontend_pattern`` has no error at typical, slow or fast, with the latest nrz change 240, 351 and 169 ps after its strobe, ``clock_doublet`` misses no edge with duty errors of 1.7, 1.7 and 2.4 ps, and ``serialiser_boundary`` has no error with its narrowest pulse at 772.8, 757.7 and 774.1 ps. The lane carries 255 PRBS7 bits with no error at every corner. The same benches at the crossed corners are in ``doc/crossed_corners.md``: the clock receiver gives no edge at fast devices, 125 C and 1.14 V, which stands in ``signoff/pending``.
