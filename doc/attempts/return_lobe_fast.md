# Return lobe at the fast corner

The plan budgets the received voltage one UI after a transition at 10% of the main lobe. The figure is measured on the block bench `tx_pulse` (schematic: pulse_generator, hbridge at code 7, channel and a termination load), not on a row of the specification.

| Attempt | Change | Return lobe at fast | Run |
|---|---|---|---|
| 1 | first-cut bridge, 40 um low sides, width code 1 | 10.3% | `signoff sim signoff/echocoil.toml tx_pulse --corner fast` |
| 2 | second-cut bridge (77 transistors a copy), 30 um low sides, width code 1 | 8.3% | `signoff sim signoff/echocoil.toml tx_pulse --corner fast` |
| 2 | the same at the fast corner's own width code 3, which keeps the on-time inside 330 to 420 ps | 11.4% | private deck of the same circuit at width code 3 |

At width code 3 the current ramps for longer and reaches a higher peak, so the decay through the low sides leaves more at one UI. A third attempt would trade the low-side width against the return lobe's peak.
