# model bench: the supply sensitivity deck stopped at its first step at fast

With the width code's trim caps enlarged to 32 and 62 fF, the logic trained its strobe at code 9 at fast where it had taken code 8, and the clock supply deck at code 9 stopped in its nominal run with "Timestep too small" at 0.16 fs, trouble with node xpackage.vdd_bond (model bench at fast, `build/runs/new_fast`). The deck holds no data pulse generator, so the new caps moved only the trained code. Its raised-supply run on the same netlist went to the end. This is the start that the 60 fF between the bonds and the deck's rshunt of 1e12 ohm answered before at slow: the bond's inner node still has almost no charge of its own when the first step has to follow the operating point.

The pulse deck showed the same start once in a trial with 35 and 68 fF trim caps, at width code 1 at fast, while codes 0, 2 and 3 ran (`build/runs/x2_fast`). With 32 and 62 fF every code ran.

The lane bench at fast stops the same way in its own model work (`build/runs/lane_new_fast`), so neither bench gives a figure at fast until the deck is mended. A copy of the lane's deck run alone reproduced the stop, and with `optran 0 0 0 100p 4n 0` before the nominal transient it ran to its end (1252 points). That change belongs in the clock supply deck of the model bench and has not been made there, so the model and lane rows at fast are not measured on this design. The fast window in "Sampling window at the slow corner", attempt 5, is the model on the model bench's figures with the clock path's jitter of the previous run.

The trim caps of 32 and 62 fF wait on their branch (`ontime`) until the deck's start is mended; the pulse generator keeps 17 and 33 fF meanwhile.
