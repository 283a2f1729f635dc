# Clock receiver on mismatch

The rows clock_lag_mismatch, strobe_stalls_mismatch and strobe_spacing_mismatch judge the forwarded clock path over 20 fixed-seed mismatch samples at typical, slow and fast (bench `clock_mismatch`, schematic). Each attempt was first run on `clock_doublet` at one corner. Where the bench's run folder was reused with only the receiver netlist swapped in, the run is shown as "rerun of" that folder. Every change below was taken back out. The receiver in `blocks/clock_receiver.sp` is still the gain-controlled design. Runs of attempts 9 to 12 are named by their folders under `/work/runs`, made with `signoff sim` (the doublet runs are reruns of `cd_n1_typ`, `cd_n7_slow` and `cd_n7_fast` with the receiver netlist swapped in).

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

Attempt 12 is the nearest. It no longer follows a return lobe at any corner, because the blanking takes it out by time and not by size, and at slow it meets clock_lag_mismatch and strobe_stalls_mismatch. It was not kept, because it costs the window row at slow. Two gates of its detection path (the squaring inverter and the blanking gate, about 100 ps at slow) can move into the latch's pull-down stack, which would bring the slow path back near the present one's. Its misses under mismatch come from the detectors' rest margin. Between lobes the coil holds about 11 mV of the last lobe's sign, and the two stages amplify it and their own offsets about ten times at DC, against about half that on a lobe. In typical sample 5 this leaves the set detector 24 mV from its trip between lobes, so it fires early on the next positive lobe (duty error 84 ps), and in samples 13 and 16 a detector rests past its trip and ck stops. The next step is to take the DC gain out ahead of the taps without a slow recovery, for example by AC coupling the second stage with a time constant near the blanking's, or by cancelling the stage offsets, so that the rest margin holds over mismatch while the lobe threshold stays near 70 mV.
