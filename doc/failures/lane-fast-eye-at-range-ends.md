# Lane: no whole copy of the eye at the fast corner

At the fast corner the model's table puts the eye at both ends of the strobe range, and neither copy is whole. At the trained threshold (code 13, 80 mV) the eye is 171 ps wide and open at codes 0 to 10 and 54 to 63. The range is 901 ps, 101 ps more than a UI, so code 63 samples the same instant of the bit as code 7 of the next copy. The early copy loses 26 ps of its early edge below code 0 and the late copy 44 ps of its late edge above code 63. Training ends on the early copy at code 5, 10 ps from the whole eye's centre, so the link works, but drift of the receive clock path soon pushes that copy against code 0.

The cause is the clock path's fixed delay. The aperture of code 0 comes 420 ps after the start of a data bit, and with a range of 901 ps a whole copy exists only when that time lies outside 394 to 464 ps (modulo a UI). A range of 1040 ps (the design target) would hold a whole copy at any delay. At typical and slow the range exceeds a UI plus the eye, so they hold whole copies at any delay.

| Corner | Eye at the trained threshold | Code 0 aperture after the bit start | Change that puts the eye mid-range |
|---|---|---|---|
| typical | codes 18 to 25 and 51 to 59, 186 ps | 101 ps | 234 ps less delay (or 566 ps more) |
| slow | codes 11 to 16, 34 to 39 and 58 to 62, 140 ps | 232 ps | 197 ps more delay |
| fast | codes 0 to 10 and 54 to 63, 171 ps | 420 ps | 391 ps less delay (or 409 ps more) |

A fixed delay that scales with the corner like the strobe line (1.47 times the typical figure at slow and 0.61 times at fast) puts every corner's eye within 70 ps of mid-range when it adds about 630 ps at typical (930 ps at slow, 380 ps at fast). The fix belongs to the clock path or to the strobe line's range and is not made yet. The figures come from the model's tables written with `python3 -m model FIGURES --table PATH` from the model bench's block figures of each corner.
