# Supply droop in the lane

Each die's bench supply reaches the die through its own package model (benches/package.sp) and is decoupled on the die (blocks/decoupling.sp). The two dies' grounds meet only at the bench reference, through the two packages. The lane bench prints the largest droop of the transmitting die's supply at the victim's bridge (`droop_vdd_mv`, vdd_hbridge against vss) and of the receiving die's supply at the front end (`droop_vdd_rx_mv`, vdd_strongarm against vss_rx) over the compared bits, each below its bench setting. The droop must not cost the lane its eye: every met row of the lane and the model bench must stay met.

## Package

| Element | Value | Reason |
|---|---|---|
| supply and ground bonds | two of each a die, 1.5 mm of 25 um gold, 0.75 nH and 37.5 mohm for each pair | 1 nH/mm and 50 mohm/mm for a wire of that gauge, no mutual coupling counted |
| bond loss resistor | 100 ohm across each supply pair's inductance, 200 ohm across a signal bond's | keeps the trapezoidal rule from ringing at the bond's inner node and sets the impedance only above 20 GHz |
| pad capacitance | 240 fF | an 80 um Metal1 plate over field oxide at about 35 aF/um2 with its edge |
| signal pad | one bond of 1.5 mm (1.5 nH, 75 mohm), 240 fF | each bench clock or phase behind a 50 ohm source |

## Decoupling

| Branch | Devices | Capacitance | Gate area |
|---|---|---|---|
| direct | two sg13_lv_nmos, 1000 um by 12 um in 100 fingers | 300 pF | 0.024 mm2 |
| damping | rppd 270 um by 0.5 um (about 1.5 ohm with its heads) in series with one sg13_lv_nmos, 6000 um by 12 um in 600 fingers | 900 pF | 0.072 mm2 |

The die's supply impedance, with the board supply held, peaks at 2.8 ohm at 120 MHz and falls to 0.35 ohm at 1.25 GHz (ac run of one die's package and decoupling at typical).

## Attempts

| Attempt | Change | Figures | Run |
|---|---|---|---|
| 1 | 300 pF of gate-oxide capacitors alone | 46 ohm peak at 240 MHz, Q near 20 (the kit's transistor model has no channel resistance for a gate capacitor); not run in the lane | ac run of the package and the decoupling at typical |
| 2 | the damping branch above | typical: droop 21.1 mV (vdd) and 14.0 mV (vdd_rx), 0 errors in 254 bits, lane eye 264.8 ps against 265.2 ps with ideal supplies | `signoff sim signoff/echocoil.toml lane --corner typical` (aggressor resistance fitted 100 ps after the release, 40.0 ohm) |
| 3 | the same decoupling, with the aggressor resistance fitted 300 ps after the release | see the table below | `signoff sim signoff/echocoil.toml lane --corner CORNER` at each corner |

## Lane with the dies apart

Schematic figures of the lane bench, one PRBS7 run of 254 bits at each corner, against the same bench with ideal supplies at the block pins and the dies' grounds tied (the parent commit of this change, run on the same machine).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| droop_vdd_mv | 21.08 | 9.75 | 21.74 |
| droop_vdd_rx_mv | 13.96 | 3.27 | 16.01 |
| prbs_errors of 254 | 0 (0) | 0 (0) | 0 (0) |
| energy_pj_per_bit | 4.505 (4.503) | 3.264 (3.263) | 4.624 (4.629) |
| peak_error_pct | 4.77 (3.99) | 2.06 (1.09) | 4.00 (4.42) |
| window_error_pct | 5.36 (6.15) | 6.71 (3.61) | 2.41 (1.40) |
| lane_eye_ps | 264.8 (265.2) | 249.1 (263.0) | 227.1 (236.1) |
| model window_ui | 0.3045 (0.3099) | 0.2765 (0.2808) | 0.2833 (0.2853) |
| aggressor_ohms | 25.65 | 36.01 | 21.75 |
| cpu_s_per_bit | 1.300 (1.253) | 1.246 (1.142) | 1.431 (1.350) |

Figures in parentheses are those of the tied dies. Once the lane has settled, the transmitting die's ground moves by up to 50 mV against the bench reference, within 150 ps of each edge of the bench clock sources (typical, folded on their 800 ps grid), so it is the return current of their 60 ps edges into the pads through the ground bonds. The receiving die's ground stays within 5 mV. At the start of each run both supplies ring through the packages (down to 0.89 V at slow within 10 ns) and settle within the run's 20 ns before the compared bits. The lane's folded eye narrows by 14 ps at slow and 9 ps at fast; the window agreement and every other met row stay met.

## Ground offset

`make ground-offset` runs the lane bench at typical with `--ground-offset 0.2`, which adds two PRBS runs beside the normal one with the same codes and bits: the receiving die's board return (vreturn_rx) held 200 mV above the bench reference, and stepped between 0 and 200 mV with 100 ps edges every 50 ns from 30 ns on. Each prints its bit errors and the largest difference of the comparator input (rx_p - rx_n) from the normal run after the 20 ns of settling. It needs the bench entry `lane_ground_offset` in the sign-off configuration, and no row uses it.

| Run | Bit errors of 254 | Largest disturbance at the comparator input |
|---|---|---|
| 200 mV DC | 0 | 2.26 mV |
| 200 mV steps, 100 ps edges every 50 ns | 0 | 1.96 mV |

These are schematic figures of one run at typical (`signoff sim` of the bench `lane_ground_offset` at typical), whose normal run gave the same figures as the lane bench at typical above. Against the 60.6 mV threshold and the 114 mV lobe, either disturbance is under 4% of the threshold.

## Where the slow eye went

The lane's folded eye at slow narrowed from 263.0 to 249.1 ps with the dies apart, although no row moved out of its limit. The PRBS deck of that slow lane run was rerun with one change at a time (same codes, bits and step limit), and each run's comparator input folded at the trained threshold (39.9 mV) as the lane bench folds it.

| Change to the slow PRBS deck | Folded eye | Lobe |
|---|---|---|
| none (the lane run) | 249.1 ps | 75.05 mV |
| bench clocks and phases referred to the transmitting die's own ground, so their return current leaves the ground bonds | 253.4 ps | 74.89 mV |
| transmitting die on an ideal supply at its pins, pads and buffers kept | 260.7 ps | 74.99 mV |
| receiving die on an ideal supply at its pins | 249.3 ps | 74.99 mV |
| direct decoupling doubled to 600 pF on both dies, damping branch unchanged | 215.9 ps | 75.00 mV |
| four bonds for the transmitting die's supply and four for its ground (0.375 nH a pair) | 257.1 ps | 75.08 mV |

The transmitting die's package costs about 12 ps of the eye at slow, a third of it through the bench clocks' return current, and the receiving die's none. More direct capacitance against the same damping branch lowers the resonance and makes the eye worse, while halving the bond inductance recovers 8 ps. The next attempt, should the window at slow need it, is four supply and four ground bonds on the transmitting die with the damping branch resized for the halved inductance; it was not run through the whole lane.
