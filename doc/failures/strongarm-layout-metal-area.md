# strongarm layout: metal area on single fingers and short stubs

With the cells kept apart, DRC still failed the Metal1 and Metal2 minimum areas (0.09 and 0.144 um2) and, once, the Metal2 space.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M1.d | gate bars of single-finger 0.13u devices | a one-finger bar is 0.26 by 0.16 um, and with a via pad it is still short of 0.09 um2 | both bars are widened to 0.7 um along the row, and the via pads are grown 0.3 um away from the device |
| M1.d | strips of the 0.3u latch nmos and of XMH0 and XMDH0 | a 0.3u strip's Metal1 is 0.3 by 0.21 um | the strips are widened by 0.15 um, outwards on the latch nmos (spread 1.0 um apart for it) and inwards under the 1u gate on the threshold units |
| M1.b | first latch nmos beside the last trim switch | the widened strip came 0.15 um from the switch | the latch nmos start 0.4 um further out |
| M2.d | gate stubs that end next to their via1, and the 0.3u threshold unit's drain stub | under 0.7 um of 0.21 um Metal2 | every stub is drawn at least 0.7 um long |
| M2.b | gate vias of the 0.3u latch nmos | the via1 pad came 0.19 um from the strips, whose Metal2 is at least 0.29 um high | on 0.3u fingers the via sits 0.04 um higher on the bar |

After these, DRC of the cell alone has no errors.
