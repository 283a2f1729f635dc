# Trim range of the StrongARM in the wired front end

The trim must reach at least 5 sigma of the comparator's own offset on both sides, with a few mV to spare for the systematic offset of the drawn block, and keep the 5-bit sign-magnitude code. Each magnitude bit switches input segments beside the pair, and the sign bit picks the side whose segments reach the tail. The offset bench now runs on one rx_frontend with running clocks, so the comparators share rx_p and rx_n and each other's kickback.

| Attempt | Change | Reach at slow | Residual, worst of 20 samples | Run |
|---|---|---|---|---|
| 1 | one finger a bit, 0.4u unit, sign switch gates from trim4 and a minimum inverter | 21.3 mV on the inp side and 28.4 mV on the inn side (isolated comparator, typical) | 3.25 to 4.75 mV (old bench, a coil each) | CI run of commit c06a91e |
| 2 | a matched inverter for each sign switch, 0.6u unit | symmetric, 32 mV at slow for an isolated comparator | 6.6 mV at typical, from a 3 to 4 carry of 6.2 mV | `signoff sim signoff/echocoil.toml offset --corner typical --samples 3` |
| 3 | every bit of 0.75u fingers, one a step, 24u sign switches | 24 mV in the wired front end (36 mV isolated) | 6.2 (typical), 4.8 (slow), 8.0 mV (fast) | `signoff sim signoff/echocoil.toml offset --corner C` |
| 4 | 1u fingers | 31 mV in the wired front end | 6.5 (typical), 7.4 (slow), 7.25 mV (fast), no code past 8 steps | the same |
| 5 | 1.5u fingers | 35 mV | not run | a forced-code copy of the offset bench, 3 samples at slow |
| 6 | 1u fingers with 3u switch fingers, or with 36u sign switches | 23 and 29 mV | not run | the same |
| 7 | switch fingers as wide as the segment fingers, at 1u, 1.3u and 1.5u (not kept) | 35, 42 and 46 mV | at 1.3u, 8.7 mV at fast; at 1.5u, 9.1 (typical), 6.3 (slow) and 8.2 mV (fast) | the same, and `signoff sim signoff/echocoil.toml offset --corner C` |

Figures for an isolated comparator come from a scratch deck of comparators on ideal differential sources with a kit buffer clock, bisected at each code, which is not kept in the project. The reach in the wired front end is the flip point at trim +15 and -15 less the one at trim 0, in a copy of the offset bench that forces the codes after the search and bisects over +-80 mV (3 samples, 12 comparators, at slow). It is about two thirds of an isolated comparator's reach on ideal inputs, it grows little as the segments grow, and wider switches shorten it. The likely cause is the charge that the trimmed comparator draws through its segments and switches from rx_p and rx_n, which the 120 ohm legs turn into a kick against the trim, because the bench reads its input at the clock edge, before that kick.

## Where it stands

Attempt 4 is kept. The untrimmed offset of the wired comparators has a sigma of 7.00 mV at typical, 7.45 mV at slow and 6.99 mV at fast (24 comparators of 6 samples at each corner, bisected at trim 0 over +-40 mV in the same copy of the bench). With 1u fingers the trim reaches 41.5 mV at typical and 47.6 mV at fast on both sides (12 comparators each), 5.9 and 6.8 sigma, but only 31.4 mV at slow (27.7 mV for the shortest of 12), 4.2 sigma against the 5 asked for. No sample of 20 needed more than 8 of the 15 steps at any corner.

Attempt 7 reaches 5 sigma at slow with 2.7 mV to spare at 1.5u, but its larger first step left a residual of 9.1 mV at typical, too near the 10 mV limit for CI's 60 samples. The residual is set as much by the kickback between the two comparators of a phase (see "Offset bench on the wired front end") as by the step, and stays between 7 and 9 mV at fast for every unit tried. Reaching 5 sigma at slow with a small step needs a trim that neither loads the inputs nor compresses, such as switched capacitance on dp and dn.
