# Offset bench on the wired front end

The offset bench calibrates and measures the four comparators of one rx_frontend, fed through the coil model and its termination, with ck_even and ck_odd from clock_buffers. The clock comes from the board through 50 ohm, a pad and a kit buffer, and the receiving die's supply through its package and decoupling. A test current across the receive coil's terminals, referred to vss_rx, sets the input, and the bench reads the actual v(rx_p) - v(rx_n) at each comparator's clock edge. The clock runs through the whole sample, so each comparator decides once a period while the other three clock as they do during calibration in the lane, and the run stands still (stop and resume) between decisions while the control block sets the new trims and the next input level, each with a real edge.

Each sample runs the logic's search (sign, then four magnitude bits, one decision a step) and then bisects each comparator's flip point at its trained code. The bound from the search's last kept code starts each bisection, and the two comparators of one phase, which see opposite inputs in one aperture, share each period's level, taken in the middle of the wider of their two intervals.

| Attempt | Change | Worst residual (typical, slow, fast) | CPU a sample | Run |
|---|---|---|---|---|
| 1 | a coil and termination for each comparator, both clocks rising together from kit buffers, one transient a decision | 3.75, 4.75, 3.25 mV | about 8 s | CI run of commit c06a91e |
| 2 | one front end, one transient of two clock edges a decision, gear integration | not finished | about 75 s at typical | `signoff sim signoff/echocoil.toml offset --corner typical --samples 2` |
| 3 | one front end, a running clock with stops between decisions, trapezoidal integration, trims of 0.75u fingers | 6.2, 4.8, 8.0 mV | about 20 s at typical | `signoff sim signoff/echocoil.toml offset --corner C` |
| 4 | trims of 1u fingers (kept) | 6.5, 7.4, 7.25 mV | about 20 s at typical | the same |

The residuals grew with the wired front end. A comparator whose input sits at its own flip point resolves slowly, while its partner in the same aperture, far from its own flip point, resolves fast and kicks the shared rx_p and rx_n through the 120 ohm legs. During the search both sit near zero input and resolve slowly together, so the code found there is off by up to a step or two from the flip point that the bisection then finds with the partner deciding hard. The bisection's condition is the one that data gives in the lane.

A sample costs about 20 CPU s, over the 15 s aimed at. Trapezoidal integration took a third of gear's time on this deck, and the stops removed an operating point for each decision. Fewer bisection periods (11 in place of 13 a sample) would bring it near 17 s with a coarser flip point at the worst.
