# rx_frontend: the trim sign bit alone moves the flip point

On the extracted front end, trim code 0x10 (sign set, magnitude 0) moved every comparator's flip point up against code 0x00 by 11.0 to 12.3 mV at fast, 8.3 to 9.8 mV at typical and 7.6 to 8.3 mV at slow, without mismatch (sign_jump bench, runs `build/runs/sign_jump_CORNER_before`). The schematic moves by 0.00 mV. Calibration sets the sign from the decision at 0x00 and never tries 0x10 with magnitude 0, so a comparator whose untrimmed flip point lay a little below zero kept nearly the whole jump. With the offset bench bisecting over its whole span, the worst residual over 20 mismatch samples was 12.45 mV at fast, 10.24 mV at typical and 11.80 mV at slow (`build/runs/offset_CORNER_before`).

The offset bench had passed because it started each bisection from the input at the search's last kept code. For a comparator that ended at 0x10 that bound came from a decision at 0x00, so a flip point beyond it was never found and the reading converged to the bound (2.45 mV read for comparator 0 of fast sample 3, whose flip point lay beyond the 12 mV span). The bisection now starts from the whole span, and the row `trim_sign_jump` holds the move itself.

## Cause

The kit's Magic generator draws contacts, via1 and Metal2 the whole length of every source and drain strip, and in each segment switch (XMWP0 to XMWP3, XMWN0 to XMWN3) the segment node's strips alternate with the side rail's. The extraction put 11.3 fF between each side's segment nodes and its own rail, and the rail's Metal3 track on B3 ran beside the pair drain track on B2 (2.8 fF). The segment devices are on, since their gates are the inputs, so the segment nodes follow dp and dn. The sign switch ties one rail to the tail and leaves the other floating, so the chosen side's pair drain saw about 14 fF more to the falling tail than the other.

## Fix

The mend is in the layout alone, and the trim circuit is unchanged.

- Each switch strip keeps its contacts on the middle 30% and its via1 and Metal2 on the 40% at the end that meets its track, the segment's at the bottom and the rail's at the top (40% is the least that meets the Metal2 area rule).
- The rails leave B3. sidep runs at 13.17 um and siden at 13.60 um, clear of the pair drain tracks, and each crosses to the other half of the cell.
- On the other half each rail drops through a Metal4 link at x = 10.1 um and runs on B3 beside that half's pair drain track from the unit switch to the link. The length of that run sets the balance between the two rails.

| Coupling in xcmp0 (fF) | Before | After |
|---|---|---|
| segp0..3 to sidep | 11.33 | 2.15 |
| segn0..3 to siden | 11.33 | 2.11 |
| dp to sidep | 2.81 | 0.73 |
| dn to siden | 2.81 | 0.36 |
| dp to siden | 0 | 1.19 |
| dn to sidep | 0 | 1.40 |
| sidep to siden | 0 | 5.43 |
| dp, dn in all | 24.68, 24.72 | 23.70, 23.59 |

Balancing the pair drains alone leaves a jump, because a rail reaches dp through a segment node and the segment device as well as directly. With the couplings reduced and no balancing run the jump was 1.1 to 3.9 mV at fast and 1.2 to 2.9 mV at slow. With a run to 14.7 um it was -0.8 to -2.0 mV at fast. With the run to 10.1 um the largest move is 0.48, 0.59 and 0.42 mV at fast, typical and slow (`build/runs/sign_jump_CORNER_after`). The attempts are in `doc/attempts/offset_fast.md`.

## Offset after the fix

Over 20 mismatch samples the worst residual is now 10.65 mV at fast, 9.24 mV at typical and 9.12 mV at slow (`build/runs/offset_CORNER_after`), so the offset row still misses at fast, in one sample of 20. Comparators 2 and 3 of fast sample 1 trained to code 0x01 and flip at +10.2 and +10.6 mV. The search had them decide 1 at code 0x02 with no input, where the bisection finds their flip points near +7 mV. The search's decisions are taken with both comparators of a phase near their flip points and resolving together, while the bisection holds one of them far from its own, as data does, and at fast the two conditions differ by up to about 10 mV. Without mismatch the flip point at both sign codes now lies near +3 mV, the middle of the old flip points at 0x00 and 0x10, and the worst residual at a 0x0k code grew from 8.8 to 10.65 mV at fast. The trim sign no longer moves the flip point, and this miss comes from the calibration's own condition, which no layout change here addresses.

