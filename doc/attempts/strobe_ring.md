# Strobe ring period and the drift limit

strobe_ring is a ring of strobe_line delay stages closed through a NAND gate, with two of the line's load segments switched on at every node. Its period must be at least 2.5 ns at fast, because the logic's flow times the ring clock at 2.5 ns, and should stay near 2.5 to 3.5 ns there. The logic counts its rising edges over 256 word clock cycles (1638.4 ns) and retrains when the count has moved by more than the drift limit since its reference.

## Stage count

The first two attempts ran on a private deck outside the bench: strobe_ring alone on an ideal supply at the corner's vdd_rx, enabled through a kit buffer, with a kit flip-flop's clock input on its output, 10 ps step limit, schematic.

| Attempt | Ring | Period at fast | Period at typical | Period at slow | Run |
|---|---|---|---|---|---|
| 1 | 20 stages and the gate | 2.564 ns | not run | not run | private deck |
| 2 | 22 stages and the gate | 2.804 ns | 4.278 ns | 6.577 ns | private deck |
| 3 | as attempt 2, in the model bench through the receiving die's package | 2804.3 ps | 4277.7 ps | 6576.8 ps | `signoff sim signoff/echocoil.toml model --corner C --out build/runs/model_C_final` |

Attempt 1 left only 64 ps above the flow's 2.5 ns. The package and decoupling moved the period by under 0.1 ps. On the private deck at fast a 20 ps step limit gave 2817.2 ps, 10 ps gave 2804.2 ps and 5 ps gave 2801.0 ps, so the bench uses 10 ps. The ring run costs 9 to 13 CPU s at each locked corner.

## Tracking of the receive clock path

The receive clock path delay is timed in the model bench's supply run at the trained strobe code, from the forwarded clock's positive lobe at the clock receiver's input (where it reaches half its peak) to each settled rising edge of ck_even. At another code the line's delay table gives the difference. The table below gives this delay over the ring period at three fixed codes. A ring that tracked the path exactly would keep each column constant.

| Corner | Trained code | Ring period | Ring count | Path at trained code | Path over period at code 8 | at code 23 | at code 40 | Run |
|---|---|---|---|---|---|---|---|---|
| fast | 8 | 2804.3 ps | 584.3 | 1133.2 ps | 0.404 | 0.485 | 0.576 | `build/runs/model_fast_final` |
| typical | 25 | 4277.7 ps | 383.0 | 2020.2 ps | 0.376 | 0.461 | 0.557 | `build/runs/model_typical_final` |
| slow | 23 | 6576.8 ps | 249.1 | 2943.0 ps | 0.359 | 0.448 | 0.547 | `build/runs/model_slow_final` |
| cold_high | 2 | 3767.7 ps | 434.9 | 1298.2 ps | 0.377 | 0.462 | 0.557 | `build/drift_run/cold_high` |
| hot_low | 15 | 4831.9 ps | 339.1 | 2032.4 ps | 0.381 | 0.466 | 0.562 | `build/drift_run/hot_low` |

Over the five corners the ratio stays within 6% of its mean at code 8 and within 4% at codes 23 and 40. The ring stretches a little more than the path from fast to slow, because the path also holds the clock receiver. The cold_high and hot_low corners are typical process at -40 C and 1.26 V and at 125 C and 1.14 V, both dies alike, run by `benches/drift_run.py`.

## Drift limit

The drift limit is the count change that moves the receive clock path by a quarter of the slow corner's window, 0.2599 UI times 800 ps over 4, or 52.0 ps. The figures below are from the model bench runs in the table above (`python3 -m model TRAIN --drift RUN` on their figures.json). Because the count is the window over the period, a count is worth more of the path where the ring is slow, so the ps per count depends on where it is taken. `python3 -m model TRAIN --drift RUN` prints both readings: the mean over the two corners (drift_limit_counts) and the slope at the corner with the longer period, with the path taken as linear in the period between the corners (drift_limit_at_slower_counts).

| Trained at | Running at | Strobe drift | Count change | Mean ps per count | Limit from the mean | ps per count at the slower corner | Limit there |
|---|---|---|---|---|---|---|---|
| fast | slow | 202.5 ps | -335.1 | -3.67 | 14.2 | -8.61 | 6.0 |
| slow | fast | 245.0 ps | 335.1 | -4.72 | 11.0 | -11.08 | 4.7 |
| typical | slow | 52.6 ps | -133.9 | -7.45 | 7.0 | -11.46 | 4.5 |
| slow | typical | -24.5 ps | 133.9 | -7.25 | 7.2 | -11.14 | 4.7 |
| cold_high | hot_low | 334.4 ps | -95.8 | -4.04 | 12.1 | -5.19 | 9.5 |
| hot_low | cold_high | 390.0 ps | 95.8 | -4.83 | 10.2 | -6.20 | 7.9 |

Between the locked corners the slower corner is slow, where a count is worth 8.6 to 11.5 ps of path at the trained codes, and the smallest limit is 4.5 counts. A limit of 4 counts retrains once the count has moved by 5, which is 57 ps of path at slow, and the count's own quantisation of one edge puts the retrain between 4 and 6 counts. A limit from the mean ps per count between fast and slow (11 to 14 counts) would let the path move by about 150 ps at slow before a retrain, more than half of the slow window.

The strobe drift also holds the change of the data's arrival, which the ring does not see. Between cold_high and hot_low the strobe moves by 334 to 390 ps against the eye, so a link that trained at one end and settled at the other must retrain on the way.

At cold_high the logic trained at strobe code 2, 103.1 ps after the model's eye centre, while the model's window there is 230 ps wide. That figure is the model's, on the logic's training of the model's table (`build/drift_run/cold_high`).
