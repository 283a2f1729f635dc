# Comparator offset after calibration at the fast corner

The specification allows a comparator offset of at most 10 mV after trim. The figures below are from the lane logic's calibration against the bit-level lane stand-in on the model's tables (model, not schematic). The residual is the table's offset plus the trim's effect.

| Attempt | Change | Worst residual at fast | Run |
|---|---|---|---|
| 1 | calibration during PRBS7, 64 decisions a step | 12 mV on a table without offsets (trims of 3 to 8 steps in 11 of 20 seeds), and 11.8 mV on comparator 2 with offsets of 11, -12.5, 0.6 and -0.4 mV (seed 7), missed | training runner over 20 seeds; `python3 benches/logic.py --case fast_offsets` |
| 2 | quiet preamble of 768 words after each grant rise, calibration inside it | 0 mV without offsets (20 seeds), 1.7 mV with the offsets above (8 seeds), met | the same |

With the preamble and the offsets above, 20 seeds a corner leave at most 2.5 mV at typical and slow and 1.9 mV at fast, about one trim step, and training takes at most 6402 cycles (fast), under the limit of 7812.

## Trim sign bit on the extracted front end

The offset row missed at every corner once the offset bench bisected each flip point over its whole span: 12.45, 10.24 and 11.80 mV at fast, typical and slow over 20 mismatch samples (`build/runs/offset_CORNER_before`). On the extracted front end code 0x10 flipped 7.6 to 12.3 mV above code 0x00 (`doc/failures/rx_frontend-trim-side-coupling.md`). Each attempt below changed only `layout/rx_frontend.tcl`. The couplings are those of xcmp0 in the merged extraction, and the move is the sign_jump bench's largest over the four comparators, without mismatch. Attempts 2 to 5, 9 and 10 were simulated with `-D merged=` on an extraction built outside the worktree.

| Attempt | Change | Couplings (fF) | Largest move (fast, typical, slow) | Run |
|---|---|---|---|---|
| 1 | none | segment nodes to own rail 11.33, pair drain to own rail 2.81, to the other rail 0 | 12.34, 9.76, 8.30 mV | `build/runs/sign_jump_CORNER_before` |
| 2 | rail tracks moved from B3 to 13.30 um | 11.20, 0.77, 0 | not simulated | extraction only |
| 3 | rails at 13.17 and 13.60 um on their own halves, switch strips with via1 on 30% of each strip, then contacts on the middle 30% too | 5.49, then 2.00; 0.82 and 0.55, 0 | 3.87 mV fast, 2.88 mV slow | `build/runs/sign_jump_fast_reduced`, `build/runs/sign_jump_slow_reduced` |
| 4 | as 3, each rail crossing to the other half and running on B3 beside its pair drain track to x = 14.7 um | 1.99, 0.47 and 0.18, 2.10 and 2.31 | 2.03 mV fast, every move negative | `build/runs/sign_jump_fast_balanced` |
| 5 | run to 11.15 um, then 10.8 um | 2.00, 0.67 and 0.31, 1.40 and 1.61 | 0.66, 0.78, 0.74 mV, then 0.66 and 0.72 mV | runs not kept |
| 6 | run to 10.8 um with via1 on 40% of each strip, since 30% broke the Metal2 area rule | 2.15, 0.70 and 0.33, 1.33 and 1.54 | 0.48, 0.63, 1.06 mV | runs not kept |
| 7 | run to 10.1 um | 2.15 and 2.11, 0.73 and 0.36, 1.19 and 1.40 | 0.48, 0.59, 0.42 mV | runs not kept |
| 8 | as 7, a tail track beside dp's track in the pair row for 18 um | as 7, dp to tail 7.64 against dn's 4.11 | 0.68, 0.47 mV, flip points at +7.5 to +9.1 mV | `build/runs/sign_jump_fast_tail18`, `build/runs/sign_jump_typical_tail18` |
| 9 | the tail track beside dn instead | as 7, dn to tail 7.64 against dp's 4.11 | 1.24, 0.32 mV, flip points at -1.6 to -3.0 mV | `build/runs/sign_jump_fast_tailn18`, `build/runs/sign_jump_typical_tailn18` |
| 10 | as 9 with the run to 11.1 um | dp to siden 1.39, dn to sidep 1.60 | 1.43 mV fast, 1.13 mV slow | `build/runs/sign_jump_fast_tailn18_link111`, `build/runs/sign_jump_slow_tailn18_link111` |
| 11 | as 9 (kept) | as 9 | 1.24, 0.32, 0.89 mV | `build/runs/sign_jump_CORNER_after` |

Attempt 4 shows that a rail's coupling to a segment node does not weigh the same as its coupling to dp, since the segment device is on and carries the segment node's charge to dp. The run on B3 was shortened until the moves of the four comparators straddled zero.

With attempt 7 the flip points at both codes lay near +3 mV, the middle of the old flip points at 0x00 and 0x10, where the old design had them near -2 mV at 0x00. The offset row read 10.65, 9.24 and 9.12 mV at fast, typical and slow (runs not kept), and the model bench at typical found the threshold at code 0 at 10.7 mV, trained every trim to +1 or +2 and missed the window row at 0.0625 UI (run not kept). The tail track of attempts 8 and 9 adds load to one pair drain at both codes. Load on dp raised the flip points by 5 mV, and load on dn lowered them by 5 mV, back to the old design's figures at 0x00. Between attempts 9 and 10 the run moved by 1 um and single comparators moved by up to 1.8 mV in either direction, so at fast a flip point found by the bisection is known to about 1 mV.

With attempt 11 the offset row reads 8.75, 8.56 and 7.92 mV at fast, typical and slow over 20 samples, every trained trim away from the end of its range (`build/runs/offset_CORNER_after`), met. The model bench at typical finds the threshold at code 0 at 4.9 mV, a trim step of 5.39 mV, trims of 0 and the window row at 0.4069 UI (`build/runs/model_typical_after`).
