# Main lobe at the slow corner

The plan's voltage budget sets a design target of 70 mV for the main lobe at the slow corner on the schematic, flat within 20% over the on-time, with the voltage one UI after the lobe's centre at most 10% of its peak. The specification's own row is 60 mV after extraction, which belongs to the model bench. Every figure below is from the schematic on the block bench `tx_pulse` (pulse_generator and hbridge at strength code 7 and the corner's width code, the channel, and rx_frontend with its clocks held low as the load), or a private copy of it with the same load. The span is the time the lobe stays above 80% of its peak, and the energy is that of one transition at typical.

| Attempt | Change | Peak at slow | Span at slow | Typical peak, span, energy | Tail at fast | Run |
|---|---|---|---|---|---|---|
| 1 | second-cut transmitter as it stood | 64.1 mV | 129 ps | 92.3 mV, 239 ps, 4.21 pJ | 11.0% | `signoff sim` of tx_pulse at each corner on the second-cut blocks |
| 2 | balanced up and dn, step 1 pull-down 3 to 6 um | 73.5 mV | 162 ps | 104.7 mV, 209 ps, 4.52 pJ | not run | private copy of the tx_pulse deck |
| 3 | as 2, step 2 stack 4 to 6 um | 74.1 mV | 232 ps | 119.2 mV, 189 ps, 5.13 pJ | not run | private copy of the tx_pulse deck |
| 4 | as 2, step 1 pull-down 12 um over a 0.8 kohm rppd, step 2 stack 12 um over a 1 kohm rppd without its delay, step 2 segments 16 um a unit | 75.1 mV | 143 ps | 104.0 mV, 153 ps, 4.14 pJ | not run | private copy of the tx_pulse deck |
| 5 | as 2, step 2 stack 5 um | 73.1 mV | 209 ps | 110.2 mV, 210 ps, 4.83 pJ | 10.2% | private copy of the tx_pulse deck |
| 6 | step 1 pull-down 6.5 um, step 2 stack 5 um, low sides 25 um with a 5 um helper on while the other side drives | 74.1 mV | 187 ps | 110.0 mV, 200 ps, 4.82 pJ | 7.8% | `signoff sim signoff/echocoil.toml tx_pulse --corner slow` (and typical, fast) |
| 7 | as 6, step 2 segments 20 in place of 23 um a unit, its delay rppd 5 in place of 6 um | 75.1 mV | 204 ps | 117.7 mV, 179 ps, 4.86 pJ | 7.5% | private copy of the tx_pulse deck |

Attempt 6 is the design. It meets the 70 mV target at slow and the 10% tail at every corner (2.8%, 5.1% and 7.8% at slow, typical and fast), but the lobe is not flat within 20% over the whole on-time. At slow the drive starts 392 ps after the data edge and the lobe reaches 80% of its peak 238 ps later, so it stays above 80% for 187 of the 401 ps on-time. At typical it is 200 of 360 ps. Attempt 7 lengthens the slow span by 17 ps but shortens the typical one by 21 ps, and its typical lobe peaks near the end of the pulse, so it was not taken.

Attempt 3 had the longest span at slow, but its typical lobe peaked at the end of the pulse and cost 0.92 pJ more a transition, close to the whole energy margin below the 4.0 pJ/bit stretch. Any wider stack makes the typical lobe peak later, because the stack sets the slew of the step 2 gate and is faster at typical than at slow. A next attempt should make the step gate slews follow the passives with pull-downs far stronger than their series rppd, and raise the early part of the lobe without the peak that a wider step 0 gave (step 0 segments of 4 in place of 3.5 um a unit gave 78.3 mV but a 165 ps span at slow).
