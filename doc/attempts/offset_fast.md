# Comparator offset after calibration at the fast corner

The specification allows a comparator offset of at most 10 mV after trim. The figures below are from the lane logic's calibration against the bit-level lane stand-in on the model's tables (model, not schematic). The residual is the table's offset plus the trim's effect.

| Attempt | Change | Worst residual at fast | Run |
|---|---|---|---|
| 1 | calibration during PRBS7, 64 decisions a step | 12 mV on a table without offsets (trims of 3 to 8 steps in 11 of 20 seeds), and 11.8 mV on comparator 2 with offsets of 11, -12.5, 0.6 and -0.4 mV (seed 7), missed | training runner over 20 seeds; `python3 benches/logic.py --case fast_offsets` |
| 2 | quiet preamble of 768 words after each grant rise, calibration inside it | 0 mV without offsets (20 seeds), 1.7 mV with the offsets above (8 seeds), met | the same |

With the preamble and the offsets above, 20 seeds a corner leave at most 2.5 mV at typical and slow and 1.9 mV at fast, about one trim step, and training takes at most 6402 cycles (fast), under the limit of 7812.
