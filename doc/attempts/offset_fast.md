# Comparator offset after calibration at the fast corner

The specification allows a comparator offset of at most 10 mV after trim. The figures below are from the lane logic's calibration against the bit-level lane stand-in on the model's tables (model, not schematic). The residual is the table's offset plus the trim's effect.

| Attempt | Change | Worst residual at fast | Run |
|---|---|---|---|
| 1 | calibration during PRBS7, 64 decisions a step | 12 mV on a table without offsets (trims of 3 to 8 steps in 11 of 20 seeds), and 11.8 mV on comparator 2 with offsets of 11, -12.5, 0.6 and -0.4 mV (seed 7), missed | training runner over 20 seeds; `python3 benches/logic.py --case fast_offsets` |
| 2 | quiet preamble of 768 words after each grant rise, calibration inside it | 0 mV without offsets (20 seeds), 1.7 mV with the offsets above (8 seeds), met | the same |

With the preamble and the offsets above, 20 seeds a corner leave at most 2.5 mV at typical and slow and 1.9 mV at fast, about one trim step, and training takes at most 6402 cycles (fast), under the limit of 7812.

## Trim sign bit on the extracted front end

The offset row missed at every corner once the offset bench bisected each flip point over its whole span: 12.45, 10.24 and 11.80 mV at fast, typical and slow over 20 mismatch samples (`build/runs/offset_CORNER_before`). On the extracted front end code 0x10 flipped 7.6 to 12.3 mV above code 0x00 (`doc/failures/rx_frontend-trim-side-coupling.md`). Each attempt below changed only `layout/rx_frontend.tcl`. The couplings are those of xcmp0 in the merged extraction, and the move is the sign_jump bench's largest over the four comparators, without mismatch. Attempts 2 to 6 were simulated with `-D merged=` on an extraction built outside the worktree.

| Attempt | Change | Couplings (fF) | Largest move (fast, typical, slow) | Run |
|---|---|---|---|---|
| 1 | none | segment nodes to own rail 11.33, pair drain to own rail 2.81, to the other rail 0 | 12.34, 9.76, 8.30 mV | `build/runs/sign_jump_CORNER_before` |
| 2 | rail tracks moved from B3 to 13.30 um | 11.20, 0.77, 0 | not simulated | extraction only |
| 3 | rails at 13.17 and 13.60 um on their own halves, switch strips with via1 on 30% of each strip, then contacts on the middle 30% too | 5.49, then 2.00; 0.82 and 0.55, 0 | 3.87 mV fast, 2.88 mV slow | `build/runs/sign_jump_fast_reduced`, `build/runs/sign_jump_slow_reduced` |
| 4 | as 3, each rail crossing to the other half and running on B3 beside its pair drain track to x = 14.7 um | 1.99, 0.47 and 0.18, 2.10 and 2.31 | 2.03 mV fast, every move negative | `build/runs/sign_jump_fast_balanced` |
| 5 | run to 11.15 um, then 10.8 um | 2.00, 0.67 and 0.31, 1.40 and 1.61 | 0.66, 0.78, 0.74 mV, then 0.66 and 0.72 mV | runs not kept |
| 6 | run to 10.8 um with via1 on 40% of each strip, since 30% broke the Metal2 area rule | 2.15, 0.70 and 0.33, 1.33 and 1.54 | 0.48, 0.63, 1.06 mV, missed at slow | runs not kept |
| 7 | run to 10.1 um (kept) | 2.15 and 2.11, 0.73 and 0.36, 1.19 and 1.40 | 0.48, 0.59, 0.42 mV | `build/runs/sign_jump_CORNER_after` |

Attempt 4 shows that a rail's coupling to a segment node does not weigh the same as its coupling to dp, since the segment device is on and carries the segment node's charge to dp. The run on B3 was shortened until the moves of the four comparators straddled zero at every corner. At slow a comparator's bounds cross by up to 0.8 mV, so a move there is known to about half that.

With attempt 7 the offset row reads 10.65, 9.24 and 9.12 mV at fast, typical and slow over 20 samples (`build/runs/offset_CORNER_after`), missed at fast in one sample. Its two worst comparators trained to code 0x01, so the sign jump is not the cause, and the failure note gives the calibration's condition instead.
