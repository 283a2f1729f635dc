# Clock receiver on mismatch

The rows clock_lag_mismatch, strobe_stalls_mismatch and strobe_spacing_mismatch judge the forwarded clock path over 20 fixed-seed mismatch samples at typical, slow and fast (bench `clock_mismatch`, schematic). Each attempt was first run on `clock_doublet` at one corner. Where the bench's run folder was reused with only the receiver netlist swapped in, the run is shown as "rerun of" that folder. Attempts 1 to 17 were taken back out, and attempt 18 is the receiver in `blocks/clock_receiver.sp`: the gain-controlled design with two slow loops that bias its input gates. Runs of attempts 9 to 18 are named by their folders under `/work/runs`, made with `signoff sim` (the doublet runs are reruns of `cd_n1_typ`, `cd_n7_slow` and `cd_n7_fast` with the receiver netlist swapped in).

| Attempt | Change | Figures | Run |
|---|---|---|---|
| 0 | none (gain-controlled receiver, tap trip at 0.71 of the second-stage load) | ck more than a UI after its main lobe in 2, 1 and 2 samples (worst 1482, 3200 and 1469 ps), ck_even or ck_odd stopped in 0, 6 and 3 samples, spacing error above 50 ps in 11, 12 and 8 samples (worst 485 ps at typical) at typical, slow and fast | `build/runs/cm_before_typ`, `cm_before_slow`, `cm_before_fast` |
| 1 | trip moved to the input, where each detector's pair gates sit on bias nodes 6% of vdd apart, with two gain stages and a comparator a detector and no gain control | nominal typical path follows (lag 278 ps), but at typical no ck edge on the 120 mV slow-transmitter doublet and none from the threshold probe up to 155 mV | `build/runs/cd_v1_typ` |
| 2 | as 1 with one gain stage before the comparator | typical lag 262 ps; at slow ck never follows the corner's own 122 mV lobe | `build/runs/cd_v2_typical`, `cd_v2_slow` |
| 3 | as 2 with a 200 uA comparator and 4u mirror | as 2; at rest the comparator sits saturated and fb slews too slowly to fire within the lobe | `build/runs/cd_v3_typical`, `cd_v3_slow` |
| 4 | as 3 with the first stage at 400 uA on 1.75 kohm loads | at slow still no ck edges | rerun of `cd_v3_slow` |
| 5 | as 1 with the fast first stage of 4 | typical and fast follow their own clock, slow gives no edges | rerun of `cd_v3_typical`, `cd_v3_slow`, `cd_v3_fast` |
| 6 | tap trip replaced by AC coupling between stages and into the detectors, trip 21% of vdd between the detector bias nodes, no gain control | fast meets every clock_doublet row (probe trip 103.4 mV, duty error 2.7 ps), typical's probe never follows, slow gives no edges | rerun of `cd_v3_typical`, `cd_v3_slow`, `cd_v3_fast` |
| 7 | as 6 with the trip at 12% of vdd | clock_doublet met at typical and slow (duty error 2.5 and 1.3 ps, probe trip 79.9 and 126.7 mV, delay 647 and 953 ps). Slow mismatch: ck stops in 1 sample (negative main lobe 97 mV against 117 mV positive, from the transmitter's own mismatch), spacing error above 50 ps in 7 samples | rerun of `cd_v3_typical`, `cd_v3_slow`; `build/runs/cm_v9_slow` |
| 8 | as 7 with 4u latch pull-downs | the stopped slow sample still stops. In slow sample 17 ck's duty error is 8.9 ps but the spacing error at code 32 is 95.9 ps, so the strobe line and clock buffers add about 85 ps of their own | rerun of `cm_v9_slow` samples 10 and 17 |
| 9 | fixed trip with no gain control: first stage an 8u/0.26u pair on 2 kohm loads, second stage tapped at 0.68 to 0.75 of its drop, and a blanking latch set by each set or reset pulse and cleared by an RC timer (10 to 45 fF through 7 to 14 kohm) | blanking 250, about 450 and 525 ps at fast, typical and slow with 10 fF, and 418, 547 and 695 ps with 25 fF. No size both covers the return lobe of the slow transmitter's doublet at fast, whose detection starts about 375 ps after the main lobe's, and frees the slow corner before its next main lobe, because the timer and its gates run 1.7 times slower at slow | `d12`, `d16`, `d17`, `d18` |
| 10 | as 9 with the timer held empty while either detector fires, so blanking ends about 150 ps after the last detection (6 fF, 14 kohm) | clock_doublet met at every corner (duty error 0.5, 8.7 and 3.1 ps, probe trip 63.6, 94.5 and 55.9 mV). Mismatch: ck stopped in 16, 2 and 9 samples, because the 11 mV that the coil holds between lobes and the stage offsets leave one detector resting at its trip, and a detector that never clears holds the blanking | `d19`, `cm_d19_typical`, `cm_d19_slow`, `cm_d19_fast` |
| 11 | as 10 with 4 kohm and 130 fF between the first stage's sources, a third of the gain below 300 MHz | the stopped typical sample's detectors rest 100 mV from their trips again, but the degeneration's 520 ps recovery holds them near the trip after every lobe, and ck stops at typical without mismatch | `d20`, `d21`, `cmx2`, `cmx3` |
| 12 | as 10 with 3.5 kohm first-stage loads (gain 2.6), an 8u/0.2u second-stage pair and taps at 0.6 | clock_doublet met at every corner (duty error 1.4, 5.4 and 2.7 ps, probe trip 71.3, 117.6 and 55.9 mV). Mismatch: ck stopped in samples 13 and 16 at typical and fast and in none at slow; in every other sample ck follows its main lobes (latest edge 336, 572 and 238 ps after the lobe's peak) and ck_even and ck_odd never stall. Spacing above 50 ps in 6, 5 and 6 samples (worst 118, 99 and 205 ps among those that run). The model bench: window 0.4299, 0.2965 and 0.4130 UI, so the window row fails at slow (0.3143 UI with the present receiver), because the path is 136 ps slower there and the eye centre moved past code 0 to the next copy at code 20 (3 before). The lane made no PRBS error in 254 bits at any corner, and the receiver drew 1254 uW at typical (1042 uW now) | `t1`, `cm_t1_typical`, `cm_t1_slow`, `cm_t1_fast`, `model_t1_slow`, `lane_t1_typical`, `lane_t1_slow`, `lane_t1_fast` |
| 13 | gain-controlled receiver kept, and each input gate also biased from the low-passed opposite second-stage output (20 kohm, 726 fF to vss, 20 kohm into the 20 kohm gate bias) | clock_doublet met at typical (probe trip 79.4 mV). Mismatch: no ck edge more than a UI late and no stall at any corner; spacing above 50 ps in 3, 9 and 1 samples. In typical sample 12 the rest output still differed by +117 and -63 mV after the two lobe signs, because the loop gain was only about 2.4 | `cd_oc1_typical`, `cm_oc1_typical`, `cm_oc1_slow`, `cm_oc1_fast` |
| 14 | gates biased only from the low-passed opposite taps (100 kohm, 1 pF gate-oxide capacitor to vss, 20 kohm) | the low-pass nodes did not settle in the bench's 48 ns start-up transient and the gates sat at 0.43 V, so ck started only at 10.7 ns and the slow-transmitter receiver never followed | `cd_oc2_typical` |
| 15 | as 14 with 50 kohm and a 486 fF capacitor across the two low-pass nodes, so only the difference is slow, and the gate bias divider removed | clock_doublet met at every corner (delay 681.7, 941.3 and 522.6 ps; probe trip 72.1, 95.5 and 56.6 mV). Mismatch: no late edge and no stall at any corner; spacing above 50 ps in 1, 6 and 0 samples (worst 51.5 and 73.2 ps). In slow sample 2 the reset detector output rested at 0.62 V against 0.79 to 0.97 V for the set detector, so ck fell 54 ps earlier than it rose | `cd_oc3_*`, `cm_oc3_typical`, `cm_oc3_slow`, `cm_oc3_fast` |
| 16 | detector balance alone: sb and rb low-passed (80 kohm, 864 fF across) into the gates through 40 kohm, gate bias resistors 40 kohm | with rppd on sb and rb the resistor's own capacitance slowed the detectors: delay up 40, 73 and 37 ps, slow probe trip 133.8 mV against a 122.1 mV lobe. With rhigh (about 1.3 fF) delay 689.5, 956.4 and 528.4 ps and probe trip 71.8, 110.5 and 56.4 mV. Slow samples 2, 5, 7, 12 and 19 (attempt 15's misses) all within 44 ps | `cd_oc4_*`, `cm_oc4_slow`, `cd_oc5_*`, `cm_oc5_slow` |
| 17 | as 16 with a 0.15/1 um pmos between each detector output and its resistor | probe trip 71.8, 95.0 and 56.4 mV. Mismatch: every row met at typical and fast; at slow the pmos is about 440 kohm, the loop too weak for slow sample 13's stage offset (outputs 72 mV apart at rest), and ck stops there; spacing above 50 ps in 9 samples | `cd_oc7_*`, `cm_oc7_typical`, `cm_oc7_slow`, `cm_oc7_fast` |
| 18 | both loops: attempt 15's offset loop with 50 kohm of rhigh from each tap, and the detector balance through a 0.3/0.3 um pmos and 40 kohm of rhigh, 864 fF across, 40 kohm into each gate | clock_doublet met at every corner (delay 686.0, 950.7 and 526.8 ps; duty error 2.5, 0.8 and 2.1 ps; probe trip 71.8, 102.7 and 64.1 mV). Mismatch: no late edge and no stall at any corner; spacing above 50 ps in 1, 5 and 0 samples, the slow ones at code 32 only (52.8 to 76.3 ps) and the typical one at the trained code (57.5 ps). In each of them the mean rise and fall lags of ck differ by at most 25 ps | `cd_oc8_*`, `cm_oc8f_typical`, `cm_oc8f_slow`, `cm_oc8f_fast` |

Attempt 18 is kept. With it the bench's own runs at every corner (`/work/runs/cm_final_typical`, `cm_final_slow`, `cm_final_fast`, `signoff sim ... clock_mismatch --samples 20`, at the trained codes 25, 23 and 10) meet clock_lag_mismatch (latest ck edge 262.6, 422.7 and 194.8 ps after its main lobe) and strobe_stalls_mismatch (no stall). strobe_spacing_mismatch is met at fast (30.9 ps) and missed in 1 sample at typical (58.5 ps) and 5 at slow (75.6 ps), at the trained code as at code 32. In each sample that misses, ck's mean rise and fall lags differ by at most 25 ps, and the strobe line and clock buffers alone give up to 59.1 ps at slow at code 23 (`doc/attempts/strobe_line_mismatch.md`), so that row stays open for the line.

The loops cost some of the slow corner's sensitivity: the slow threshold probe trips at 102.7 mV (87.7 mV before) against the 122.1 mV main lobe of the slow transmitter. The path is 8 to 16 ps slower, which moved the slow strobe from code 3 to the next copy of the eye at code 23. The model bench's window is 0.4308, 0.3071 and 0.4112 UI at typical, slow and fast (`/work/runs/model_final_CORNER`), so the window row holds with 0.007 UI to spare at slow, where the longer trained line raises the strobe line's share of tau_j from 1.42 to 2.08 ps. The lane made no PRBS error in 254 bits at any corner and every lane row holds (`/work/runs/lane_final_CORNER`); the receiver draws 1009 uW at typical (1042 uW before), as the gate bias divider is gone.

Attempt 12 came nearest before. Its blanking took the return lobe out by time, but the rest margin stayed as in attempt 10, and its slower path moved the slow strobe to code 20 and cost the window row there.
