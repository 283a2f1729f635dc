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
- A tail track runs beside dn's track in the pair row for 18 um. The one-sided rail coupling had set the flip point at 0x00, and with the rails balanced it rose by about 5 mV at both codes, which raised the threshold at code 0 from 4.9 to 10.7 mV at typical. Calibration then took that threshold out with trims of +2, and the model bench's window row fell to 0.0625 UI at typical (model bench on the layout without the tail track, run not kept). Load on dn lowers the flip point, and 3.5 fF brings it back to where it was at 0x00.

| Coupling in xcmp0 (fF) | Before | After |
|---|---|---|
| segp0..3 to sidep | 11.33 | 2.15 |
| segn0..3 to siden | 11.33 | 2.11 |
| dp to sidep | 2.81 | 0.73 |
| dn to siden | 2.81 | 0.36 |
| dp to siden | 0 | 1.19 |
| dn to sidep | 0 | 1.40 |
| sidep to siden | 0 | 5.43 |
| dp to tail, dn to tail | 4.09, 4.09 | 4.11, 7.64 |
| dp, dn in all | 24.68, 24.72 | 23.71, 26.67 |

Balancing the pair drains alone leaves a jump, because a rail reaches dp through a segment node and the segment device as well as directly. With the couplings reduced and no balancing run the jump was 1.1 to 3.9 mV at fast and 1.2 to 2.9 mV at slow. With a run to 14.7 um it was -0.8 to -2.0 mV at fast. With the run to 10.1 um and the tail track the largest move is 1.24, 0.32 and 0.89 mV at fast, typical and slow, and the flip points at 0x00 are -1.9 to -3.0, -1.6 to -2.0 and 0.0 to -0.9 mV, against -2.7 to -3.8, -1.6 to -1.9 and -0.5 to -0.9 mV before (`build/runs/sign_jump_CORNER_after`). A flip point found by the bisection moves by up to 1 mV at fast with small changes of the layout, so the row allows 2 mV, under the smallest trim step. The attempts are in `doc/attempts/offset_fast.md`.

Over 20 mismatch samples the worst residual is now 8.75, 8.56 and 7.92 mV at fast, typical and slow (`build/runs/offset_CORNER_after`). The model bench at typical finds the threshold at code 0 at 4.9 mV again, a trim step of 5.39 mV and the window row at 0.4069 UI (`build/runs/model_typical_after`).
