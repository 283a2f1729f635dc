# hbridge: pulse deck stopping at its first time step

Two versions of the return helpers' gate drive stopped the model bench's pulse deck at its first time step, with "timestep too small" at the transmitting package's supply bond (xpackage.vdd_bond) about 10 fs into the transient. The operating point converged in each case, and the failure came at some width codes of the deck and not others.

| Helper gate drive | slow | typical | fast | Run |
|---|---|---|---|---|
| own 2/1 um inverter on up (dn), then 6 um pull-up and 2 um pull-down with rppd | passed | width code 2 stopped | width code 3 stopped (private exact copy of the deck) | `build/runs/h5_slow`, private copies |
| inverse of the other side's step 0 gate, 3 um pull-up | passed (private copy) | passed | width codes 1 and 3 stopped | `build/runs/final_typical`, `build/runs/final_fast` |
| inverse of the other side's step 0 gate, 6 um pull-up | passed | passed (private exact copy) | passed | `build/runs/final2_slow`, `build/runs/final2_fast` |
| 30 um helper gated by the other side's drive, 6 fingers | width codes 1 and 3 stopped | not run | not run | lane bench's model work at slow, private exact copy |
| 20 um helper gated by the other side's drive, 4 fingers | one width code stopped | not run | passed | private exact copies |
| 30 um helper gated by the other side's drive, 3 fingers | passed | passed | passed | private exact copies, `build/runs/lane3_slow` |

With the last drive the model bench at fast got past its pulse deck and training, and then its clock_supply deck stopped the same way, at strobe code 9 (`build/runs/final2_fast`). That deck holds no data bridge. The same deck with the earlier bridge's netlist stops at the same time point, so the fault is the deck's at that strobe code, which the flatter lobe moved the logic's training to (code 8 before). The window at fast can only be read with `python3 -m model` on that run's figures, which lack the strobe line's and the clock buffers' jitter at the trained code.

The cause was not found. The deck is sensitive to details that do not change the circuit's function, such as the order of the subcircuits in the netlist, so a private copy of the deck reproduced the failures only once the bridge was placed in the netlist exactly where the bench places it. Even the finger count of one device flips the result, which points at the deck's start rather than at the bridge. None of these bridges is kept. A later change to the bridge or the package should be run through the pulse deck at every corner and width code before anything else.
