# Channel: benches stopped at their first step when the lane pitch moved

With the data lanes at 600 um, the model bench's pulse deck at slow stopped in its fourth run (width code 3) at its first time step, "timestep too small" at the supply bond's inner node `xpackage.vdd_bond` (`build/runs/pitch600_slow`). Typical and fast ran to the end. The same deck ran with the 450 um netlist, and with the 600 um netlist when only one group of its new couplings was used at a time (victim to aggressors, aggressor to aggressor, aggressors to the clock pair). Gear integration and a ten times finer step stopped in the same place. With `.option reltol=1e-4` the deck ran to the end. At 590 and 610 um the deck ran as it is, so the pitch was moved to 590 um.

At 590 um the lane bench at fast then stopped in its model work, in the clock_supply deck's second run, again at the first step and at the same node (`build/runs/pitch590_lane_fast`). A copy of that deck stopped in its first run with the 450 um netlist, ran with the 600 um netlist, and ran with both netlists' couplings kept but its reltol set to 1e-4 in place of 1e-3.

The circuit is not at fault. The first step after a gmin-stepped operating point sits on the edge of convergence in these decks, and a change in the fourth decimal of a coupling moves it across, at 450 um as well. No pitch clears every deck at every corner, so the fix belongs in the decks' start, for example a reltol of 1e-4 on the transients that begin on the packaged supplies. Until then any change in the channel or the transmitter can stop a corner's bench.

The 590 um pitch waits on its branch (`pitch`) until the decks' start is mended; the lanes stay at 450 um meanwhile.
