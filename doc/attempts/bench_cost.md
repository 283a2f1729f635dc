# Offset and strobe bench cost

CI runs the three corners side by side on 8 cores and should stay under 200 CPU minutes in all. The offset bench (20 mismatch samples a corner, and as many again for the trim-sign fault) and the model bench's strobe runs (all 64 codes of the transistor strobe line at each corner) were the two largest items after the lane. Both keep their procedures and their figures, so only the way ngspice is driven changed.

Every figure below was measured on a machine that other simulations shared (load average 8 to 12 on 8 cores), and the CPU seconds of one deck moved by up to a third with the load. The runs that went side by side or one after the other are named as such. Newton iterations and time points do not depend on the load.

## Offset bench

Each sample runs eleven decisions of the four comparators at once: the sign, four magnitude bits and six bisections of the input. A decision is one transient from the precharged operating point to a read after the clock edge, at the 10 ps step limit.

| Attempt | Change | Figures against attempt 0 | CPU a sample | Run |
|---|---|---|---|---|
| 0 | alterparam and reset before every decision, read 900 ps after the clock edge | | 31.3 s at typical sample 1; 28.8, 20.4 and 33.2 s at typical, slow and fast over 3 samples | `signoff sim signoff/echocoil.toml offset --corner CORNER --samples 3` |
| 1 | trim and input sources set by alter, 20 ps step limit, gmin stepping from the start | within 0.5 mV at typical and slow, but one trim bit changed at fast (residual 0.75 mV against 2.25 mV) | 11.0, 9.2 and 13.2 s | as above, rejected |
| 2 | as attempt 1 at the 10 ps step limit | the same codes and flip points in all nine samples (3 a corner) | 14.2, 16.5 and 15.9 s | as above |
| 3 | as attempt 2, clock edge at 20 ps instead of 100 ps and the read 800 ps after it | the same codes and flip points in all nine samples | 16.7 s at typical sample 1; 14.1, 15.0 and 18.1 s at typical, slow and fast over 3 samples | as above |

Only the two runs of typical sample 1 went one after the other on the same load, so attempt 3 costs about half of attempt 0. A reset parsed and expanded the netlist again, 1.7 s of each decision, and a decision's operating point took 206 Newton iterations, because plain Newton never converges from the precharged start and gave up after 100 before gmin stepping began. `.option noopiter` cuts the operating point to 71 iterations. The transient is now the cost (320 of the 390 iterations a decision, 101 time points). A 20 ps step limit halves it, but at fast it moved a comparator's flip point at trim code 0x11 by more than 0.75 mV, so the limit stays at 10 ps and a sample costs about 15 CPU seconds. Decisions resolved within 680 ps of the clock edge in these runs.

With the trim-sign fault applied, the deck finds every comparator at the edge of the search (15.75 mV at two samples at typical), so the row still fails.

## Strobe runs of the model bench

Each code gets its own transient from the operating point, because the line's plates settle slowly from their charge: in one continuous run with the codes stepped by PWL, the delay of code 0 after code 63 was still 4 ps (rising) and 14 ps (falling) off the fresh run two periods after the change at slow. The measurement pairs the third and fourth rising edges and the second and third falling ones, so a run must last until the fourth rising clock edge has passed through the line.

| Attempt | Change | Figures | Time points, 64 codes | CPU | Run |
|---|---|---|---|---|---|
| 0 | every code runs as long as code 63 needs (9.5 ns at slow, 8.5 ns at typical and fast) | step 28.037, 43.547 and 17.533 ps, range 1444.721, 2317.216 and 899.122 ps at typical, slow and fast | 59264, 66048 and 59264 | 62.7 s for codes 0, 21, 42 and 63 at slow | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast`, its model stage |
| 1 | a 20 ps step limit | delays moved by 3 to 10 ps at codes 0, 31 and 63, rejected | about 55% of attempt 0 | | the strobe deck at codes 0, 31 and 63 |
| 2 | each code stops 0.4 ns after a straight-line bound on its last paired edge, gmin stepping from the start | the same step and range, and every entry of the delay table within 1e-7 ps, at each corner | 51545, 57902 and 47413 | 56.1 s for codes 0, 21, 42 and 63 at slow, side by side with attempt 0; 775, 816 and 744 s for all 64 codes at typical, slow and fast | the strobe jobs of the model bench, run alone at each corner |

Up to its stop a run of attempt 2 takes exactly the steps of attempt 0, because the first step and the step limit do not depend on the stop time, so the measured edges are the same. The saving is 11% to 20%, and the rest is set by the 10 ps step limit and the settling edges that the measurement needs.
