Design review
=============

The lane plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the ten faults below, each with a failing case. The table gives the fix that the design carries and the test or run that covers each one. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Bench ``tx_pulse`` (lobe flatness, return lobe, energy a transition). The lane's ``energy`` row. The model bench's ``window`` and ``pulse_peak`` rows are not built yet.
   * - 3
     - An on-time from a delay chain follows process by about 2x. 300 ps at typical becomes about 230 ps at fast, and the window row fails there. A longer chain gives over 30% ISI at slow.
     - high
     - The on-time comes from an RC delay of rppd and cap_cmim, 330 to 420 ps at every corner, with a 2-bit width code.
     - Bench ``pulse_ontime`` at typical, slow and fast. The model's use of each corner's on-time is not built yet.
   * - 4
     - The pulse-link estimate compared against zero passes wherever the raw pulse exceeds about 2.25 N. It gives 0.35 UI on paper while the comparators at a 30 to 45 mV threshold see 70 to 120 ps.
     - high
     - S in the estimate is the distance from the trained threshold, in transition and quiet UIs. The agreement rows compare the model's noiseless eye with the eye folded from the lane at the same threshold.
     - Not built yet: the model's unit tests with a known pulse and the ``window_agreement`` row.
   * - 5
     - Threshold setting before strobe training sets a threshold below the ISI band at fast and times out a healthy link at slow. A bounded search also ends whatever it sees, so the weak-code time-out never fires.
     - high
     - Training runs offset calibration, a coarse strobe sweep at a 20 mV floor, a threshold search that passes only at or above the floor, fine strobe training, a threshold re-centre and word alignment.
     - Not built yet: the logic bench's bring-up cases, the weak-code case and the ``training`` row.
   * - 6
     - Re-latching the whole nibble on ck180 races the 4:1 mux, whose window boundary is ck180 itself. About one nibble in four shows a 100 to 250 ps runt that fires both an up and a dn pulse.
     - medium
     - The nibble is re-latched in two halves on staggered phases, so no retimed bit changes near its own window.
     - Bench ``serialiser_boundary`` (narrowest dout pulse over boundary patterns), run at typical, slow and fast.
   * - 7
     - 64 decisions a step, four comparators, five steps, 20 samples and three corners cost 64 to 160 CPU minutes, against a 30 minute CI.
     - medium
     - The offset bench takes one decision a step, since ngspice adds no noise. The 64-decision average stays in the RTL and the model.
     - Not built yet: the offset bench and its run time in the CI log.
   * - 8
     - A clock lane that reuses the 300 ps data pulse has a return lobe of 0.34 to 0.80 of its main lobe. A hysteresis near S/2 then flips on the return lobe at some corners.
     - high
     - The clock lane has its own on-time of about 100 ps, which keeps the return lobe under 0.36 S, and the clock receiver's hysteresis sits near 0.6 S.
     - Bench ``clock_doublet`` (missed edges, duty error) at typical, slow and fast, with the transmitter at the receiver's corner. Crossed transmitter and receiver corners are not run yet.
   * - 9
     - Logic on the forwarded clock never leaves reset when the transmitting die comes up late, and a transmitter reset during training freezes the sequencer.
     - medium
     - The logic runs on each die's own word clock. The 4:8 stage writes an asynchronous FIFO, and a forwarded clock with no FIFO writes for 64 cycles sets a flag and restarts training when it returns.
     - Not built yet: the logic bench's late-clock and transmitter-reset cases.
   * - 10
     - The dividers start in any of 8 phases, and a self-synchronising PRBS7 checker passes at every word offset, so the lane can report trained with its words rotated.
     - medium
     - The transmitter sends the alignment word 0xF0 every 128 words during training, and an alignment step bit-slips the 4:8 stage.
     - Not built yet: the logic bench's case over all 8 word offsets.

Second review
-------------

A second reading of the plan and the specification found six more cases. None was simulated when it was found. Each held for the plan as written, so each is kept here with the rule that the design now carries. Parts that are not built yet carry the rule in their description and the case in ``signoff/pending``.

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
     - Not built yet (``logic_strobe_tracking``): a run that trains at one extreme of temperature and supply and carries data at the other.
   * - 12
     - A self-synchronising PRBS7 checker sees no error in a stream of zeros, so a dead cell of the margin scan, or a dead strobe code, reads as clean when the latch holds 0.
     - high
     - The checker reports saturated errors after 16 consecutive zeros. The lane bench itself compares with the bits sent, never with the PRBS7 rule, so a dead link shows about half its bits in error.
     - ``tests/test_measure.py`` (dead link held at 0 and at 1). The logic's cases are not built yet (``logic_dead_link``).
   * - 13
     - Nothing tells the transmitting die to send the training pattern. A receiver reset alone, or a clock-loss restart, trains against payload and fails.
     - high
     - A training-request output on the receive side and a matching input on the transmit side, joined by the user's control path. The pattern is sent while it is asserted, during margin scans too.
     - Not built yet (``logic_retrain_request``): a receiver-only reset case.
   * - 14
     - Word alignment comes last, so fine strobe training counts the alignment word as errors. A perfect eye shows 16 false failures in 64 codes, and the strobe can be placed about 100 ps off centre.
     - medium
     - Words are aligned at the best coarse strobe, before fine training, and the checker then skips the alignment word by frame count with one spare word on each side.
     - Not built yet (``logic_alignment_order``): the trained code against the true eye centre for several frame phases.
   * - 15
     - The window estimate keeps tau at the full on-time and N at 1.5 mV, so it hardly charges for jitter and a noiseless eye of about 250 ps meets the 0.3 UI row.
     - high
     - The estimate uses N of 10 mV and removes 7 tau_j (35 ps) from each end of the span before it reports the window.
     - Not built yet (``model_bench``).
   * - 16
     - The pulse-peak row is taken from the model's own pulse, so a transistor lane 8 mV under the limit can pass both that row and the 20% agreement row.
     - high
     - The row is measured at the comparator input in a transistor deck at code 7 with the extracted front end. The model's peak serves only the agreement row.
     - Bench ``tx_pulse`` measures the transistor peak at the receive coil meanwhile. The row's own bench is not built yet (``model_bench``).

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
