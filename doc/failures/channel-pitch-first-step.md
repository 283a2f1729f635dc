# Channel: benches stopped at their first step when the lane pitch moved

With the data lanes at 600 um, the model bench's pulse deck at slow stopped in its fourth run (width code 3) at its first time step, "timestep too small" at the supply bond's inner node `xpackage.vdd_bond` (`build/runs/pitch600_slow`). Typical and fast ran to the end. The same deck ran with the 450 um netlist, and with the 600 um netlist when only one group of its new couplings was used at a time (victim to aggressors, aggressor to aggressor, aggressors to the clock pair). Gear integration and a ten times finer step stopped in the same place. With `.option reltol=1e-4` the deck ran to the end. At 590 and 610 um the deck ran as it is, so the pitch was moved to 590 um.

At 590 um the lane bench at fast then stopped in its model work, in the clock_supply deck's second run, again at the first step and at the same node (`build/runs/pitch590_lane_fast`). A copy of that deck stopped in its first run with the 450 um netlist, ran with the 600 um netlist, and ran with both netlists' couplings kept but its reltol set to 1e-4 in place of 1e-3.

The circuit is not at fault. Each transient of these decks began with a 10 fs step, a hundredth of its 1 ps print step, and that step sits on the edge of convergence against the decoupling's gate-oxide capacitors, so a change in the fourth decimal of a coupling moves a deck across it, at 450 um as well. The cause and the runs that show it are in "model bench: the supply sensitivity deck stopped at its first step at fast".

The decks now start from the lane's held-source transient and print at 10 ps, so their first step is 100 fs. The lanes are at 590 um. `make deck-start` ran the pulse and clock supply decks at slow and fast with both the 590 um and the 450 um channel:

All 272 decks ran to their end: at each of slow and fast and each of 450 and 590 um, the pulse deck at width codes 0 to 3 and the clock supply deck at strobe codes 0 to 63, with the 450 um deck at fast and code 9 among them. The sweep took 151.7 CPU minutes (one clock supply deck took 31 CPU s at slow, so the whole sweep was run and not the reduced one), on the model decks with the schematic blocks and the extracted front end (`make deck-start`, run folder `build/deck_start`).
