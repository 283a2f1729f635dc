# Faults: a window fault that stopped a stage-noise deck

With the window met at every corner, a circuit fault aimed at the model's window row was planted: the pulse generator's rise ramp resistor drawn 4 um long in place of 8 um, which halves the up pulse's RC time. On its own model bench run at fast the window fell to 0.291 UI. In the CI run of commit 87580aa the fault's model bench at slow stopped in its transmit stage-noise deck (`&high_pulse_buffer: no such variable`: the pulse buffer stage's bias sweep found no crossing of half the supply with the shorter ramp), so the run gave no window at slow and the fault check counted nothing.

Fix: not made. The bridge unit fault on pulse_peak is planted again, and a fault on a model row stands in `signoff/pending`. A stage whose bias sweep finds no crossing must end the bench with a reason rather than an unset variable, and the window fault needs a slip that leaves every stage of the transmit path switching.
