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

The deck is sensitive to details that do not change the circuit's function, such as the order of the subcircuits in the netlist, so a private copy of the deck reproduced the failures only once the bridge was placed in the netlist exactly where the bench places it. Even the finger count of one device flipped the result. None of these bridges is kept.

The cause was the deck's start and not the bridge. Each transient began with a 10 fs step, a hundredth of its 1 ps print step, which sits on the edge of convergence against the decoupling's gate-oxide capacitors (see "model bench: the supply sensitivity deck stopped at its first step at fast"). Every model deck now starts from the lane's held-source transient and prints at 10 ps, so its first step is 100 fs. `make deck-start` ran the pulse deck at every width code and the clock supply deck at every strobe code at slow and fast:

All 272 decks ran to their end: at each of slow and fast and each of 450 and 590 um, the pulse deck at width codes 0 to 3 and the clock supply deck at strobe codes 0 to 63, with the 450 um deck at fast and code 9 among them. The sweep took 151.7 CPU minutes (one clock supply deck took 31 CPU s at slow, so the whole sweep was run and not the reduced one), on the model decks with the schematic blocks and the extracted front end (`make deck-start`, run folder `build/deck_start`).

The bridges in the table were not run again on the new start. After a change to the bridge or the package, run `make deck-start` before anything else.
