# Return lobe at the fast corner

The plan budgets the received voltage one UI after a transition at 10% of the main lobe. The figure is measured on the block bench `tx_pulse` (schematic: pulse_generator, hbridge at code 7, channel and a termination load), not on a row of the specification.

| Attempt | Change | Return lobe at fast | Run |
|---|---|---|---|
| 1 | first-cut bridge, 40 um low sides, width code 1 | 10.3% | `signoff sim signoff/echocoil.toml tx_pulse --corner fast` |
| 2 | second-cut bridge (77 transistors a copy), 30 um low sides, width code 1 | 8.3% | `signoff sim signoff/echocoil.toml tx_pulse --corner fast` |
| 2 | the same at the fast corner's own width code 3, which keeps the on-time inside 330 to 420 ps | 11.4% | private deck of the same circuit at width code 3 |
| 3 | low sides of 25 um with a 5 um helper that is on only while the other side drives, balanced up and dn (attempt 6 of the slow main-lobe record), width code 3, rx_frontend as the load | 7.8%, met | `signoff sim signoff/echocoil.toml tx_pulse --corner fast` |

At width code 3 the current ramps for longer and reaches a higher peak, so the decay through the low sides leaves more at one UI. The third attempt keeps the drive current on the full 30 um while the other side drives and lets only 25 um hold the coil after the pulse, so the current decays faster and the lobe one UI later is 2.8%, 5.1% and 7.8% of the peak at slow, typical and fast.
