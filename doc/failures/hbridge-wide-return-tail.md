# hbridge: a low side sized for the slow peak current lengthens the tail

At slow the drive current returns through the other end's 25 um low side and its 5 um helper, which saturate above about 8 mA. Sized for the slow peak current with a small drop, the low side is also the path through which the coil current decays after the pulse, and the decay then lasts into the next UI.

A plain low side of 40 or 60 um, driven by a 12/6 or 16/8 um inverter on its own side's drive and without the helper, flattened the slow lobe (flat time above 80% of the peak 257 and 334 ps at width code 2, against 193 ps) and even lowered the return spike, but ISI one UI after the lobe centre rose to 12.3% and 21.9% at slow and to 19.7% at fast with 60 um.

A low side whose gate is driven to vdd only while the other end drives, and sits at a lower idle level from a source follower against an rppd leak, kept the height of the lobe. Its idle level moves with the corner, and at 60 um the tail stayed within 10% only with an idle level near 0.45 V at slow and 0.53 V at fast. A higher idle level (0.58 and 0.68 V, 4 um follower and a 60 um leak) or a wider device gave 17 to 19% at fast, and 120 um, sized for a drop under 150 mV at the 15.9 mA slow peak, gave 19.0% at fast and at typical, because its larger gate holds the return end strong for longer after the drive.

| Low side | Flat at slow, code 2 | Return spike at slow, code 2 | ISI at fast, code 3 | ISI at typical, code 3 |
|---|---|---|---|---|
| 25 um and 5 um helper (main) | 193 ps | 127 mV (1.69) | 9.72% | 7.97% |
| 40 um, plain | 257 ps | 124 mV (1.58) | not run | not run |
| 60 um, plain | 334 ps | 125 mV (1.52) | 19.7% | not run |
| 60 um, two levels, idle near 0.45 V at slow | 293 ps | 202 mV (2.29) | 4.9% | 4.8% |
| 60 um, two levels, idle near 0.58 V at slow | 294 ps | 189 mV (2.15) | 16.9% | not run |
| 80 um, two levels, 40 um leak | 316 ps | 199 mV (2.17) | 18.8% | not run |
| 120 um, two levels, 20 um leak | 330 ps | 211 mV (2.21) | 19.0% | 19.0% |

The figures come from copies of the tx_pulse deck with the width code set and the bridge under test, on the schematic blocks with the extracted front end (`build/runs/bridge_private/runs/NAME`, made by `build/runs/bridge_private/priv.sh`). None of these is kept, and the bridge keeps its 25 um low sides and 5 um helpers.
