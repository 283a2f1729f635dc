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

## Reach on the extracted front end

`make trim-reach CORNER=C` measures the reach on the merged extraction that every bench simulates (`benches/trim_reach.sp` on the offset bench's front end, with `benches/trim_reach.py` as its post and summary). Each of 12 fixed-seed mismatch samples (seeds 1 to 12, 8.7 to 9.4 CPU minutes a corner, two ngspice runs side by side) bisects every comparator's flip point in its own input at trim 0 over +-64 mV, at +15 over -224 to +32 mV and at -15 over -32 to +224 mV. The reach on a side is the flip point at +15 or -15 less the one at trim 0, counted positive in the direction that the trim moves it. The sigma and the systematic offset are the standard deviation and the mean of the 48 untrimmed offsets, and the verdict takes the smallest reach, less half the bands of its two flip points, against 5 sigma plus the size of the systematic offset.

| Corner | Untrimmed sigma | Systematic | Reach at +15, mean and smallest | Reach at -15, mean and smallest | 5 sigma plus systematic | Smallest less its bands | Run |
|---|---|---|---|---|---|---|---|
| typical | 6.47 mV | -0.03 mV | 65.9, 58.7 mV | 76.7, 71.2 mV | 32.4 mV | 54.7 mV, met | `make trim-reach CORNER=typical OUT=build/runs/trim_reach_typical` |
| slow | 6.27 mV | +0.08 mV | 59.1, 51.9 mV | 69.0, 61.7 mV | 31.4 mV | 46.2 mV, met | `make trim-reach CORNER=slow OUT=build/runs/trim_reach_slow` |
| fast | 6.66 mV | +0.43 mV | 72.6, 65.8 mV | 85.5, 76.8 mV | 33.7 mV | 65.1 mV, met | `make trim-reach CORNER=fast OUT=build/runs/trim_reach_fast` |

Every figure is from the extracted layout, and every run ended with its verdict met. The trim reaches beyond 8 sigma on both sides at every corner, against 4.2 to 6.8 sigma in the schematic figures above. Those came from a copy of the offset bench that is not kept and from 3 samples, so the two sets cannot be compared run for run. The model bench's ramp on the extracted front end, a trim step of 6.10, 5.78 and 7.39 mV at typical, slow and fast, points the same way. The untrimmed sigma of 6.3 to 6.7 mV is a little below the schematic's 7.0 to 7.45 mV, and with 48 comparators a sigma is known to about 10%.

In the +15 and -15 passes the set comparators (0 and 2) sit at +15 while the reset comparators (1 and 3) sit at -15, and then the other way round. All four then flip near one input level, so the two phases' test levels stay close. The segments of both comparators of a phase then hang on the same input line, and each one's kick at its clock edge works against the other's trim, so this arrangement errs towards a short reach. A comparator trimmed alone, with the others at their trained codes near zero, was not measured.

Note that a flip point is not one sharp level on this bench. The other phase's precharge kicks into each decision, and the test current rings the coil for a few mV at the clock edge after a large step, so a comparator's decisions disagree by 1 to 3 mV near its flip point and the bounds of a search can cross. The flip point is then the middle of the crossed bounds. The median band was 1.0, 1.3 and 0.7 mV at typical, slow and fast, but a few searches at typical and slow ended 10 to 26 mV wide after their 16 decisions, which is why the verdict subtracts the bands. The offset bench reads its band as the widest of high less low, so it misses crossed bounds.

### Finger merge and width mismatch

The merged netlist gives each transistor one device, and the kit draws its width deviation (4 nm) once a device, where drawn fingers would draw once a finger. Width mismatch is understated by about the square root of the finger count. From the kit's parameters with the square law (an Id/gm of at most 0.2 V on the input pair), the pair's width term is 0.09 mV merged against 0.19 mV drawn as 4 fingers of 3 um, and the pair's threshold term is 4.4 mV (3.9 mV um over the square root of 12 um by 0.13 um, for each device). Added in quadrature to a sigma of 6 to 7 mV, the difference is under 0.01 mV. The latch pair (3 um in 2 fingers) adds at most 0.01 mV more, even before the input pair's gain divides it. The length deviation (2 nm) is drawn once a device in the same way, so the merged netlist overstates length mismatch by the same factor. This was not simulated with the unmerged extraction.
