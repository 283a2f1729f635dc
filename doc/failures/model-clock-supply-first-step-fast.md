# model bench: the supply sensitivity deck stopped at its first step at fast

With the width code's trim caps enlarged to 32 and 62 fF, the logic trained its strobe at code 9 at fast where it had taken code 8, and the clock supply deck at code 9 stopped in its nominal run with "Timestep too small" at 0.16 fs, trouble with node xpackage.vdd_bond (model bench at fast, `build/runs/new_fast`). The deck holds no data pulse generator, so the new caps moved only the trained code. Its raised-supply run on the same netlist went to the end. The lane bench at fast stopped the same way in its own model work (`build/runs/lane_new_fast`), and the pulse deck once at width code 1 in a trial with 35 and 68 fF caps (`build/runs/x2_fast`).

## Cause

ngspice takes a hundredth of a transient's print step as its first time step, and every model deck printed at 1 or 2 ps, so each transient began with a step of 10 or 20 fs. You can reproduce the stop with the 450 um channel, where it is sure: a copy of the clock supply deck at fast and strobe code 9, with the corner's header and netlist from `signoff sim signoff/echocoil.toml deck_start --corner fast` (schematic blocks and extracted front end, run folders under `build/investigate`). In every failing run the first step never converged. ngspice cut it by eight at a time, and each cut made the next solve harder until the step fell below its floor. The operating point itself was sound: after gmin stepping the supply bond carried 103 uA through its inductance and through its 37.5 mohm alike, and the loss resistor none.

| Start of the copy | Nominal run | Raised-supply run |
|---|---|---|
| Newton, then gmin stepping, 10 fs first step (the deck before the fix) | stopped at 0.16 fs | ran |
| as above with KLU | stopped | stopped |
| gmin steps set to 10, which failed, then source stepping | ran | stopped at 24 fs |
| Newton and gmin stepping without the 60 fF between the bonds, or without the bond's loss resistor | ran | ran |
| held-source transient of 48 ns (optran), 10 fs first step | stopped at 14 fs | stopped at 1.3 fs |
| optran with reltol 1e-4, or with gear integration | stopped | stopped |
| optran without the 60 fF between the bonds | stopped | stopped |
| optran, 1 fs first step (0.1 ps print step) | stopped | stopped |
| optran, 100 fs first step (10 ps print step) | ran | ran |
| Newton and gmin stepping, 100 fs first step | ran | ran |
| optran, the transmitting die's decoupling as 300 pF and 900 pF behind 1.5 ohm of linear capacitance, first step 10 fs or 1 fs, or left out | ran | ran |

So the stop follows the length of the first step, whatever the operating point, and it needs the decoupling's gate-oxide capacitors. The likely mechanism is the charge of those 0.1 mm2 of MOS capacitors (about 1.5 nC): its rounding over a femtosecond step is a current well above Newton's tolerance, so the solve cannot converge on the die's supply, and the bond node is where ngspice reports it. This was not measured inside the model, and the bond's own time constant (60 fF against 37.5 mohm on each side, about 4.5 fs) was not separated from it. The reltol of 1e-4 that once let the deck run did so only from a gmin-stepped start. Any small change (a coupling's fourth decimal, a finger count, the order of the subcircuits) moves a deck across the edge, probably because it moves the first step's solve by rounding.

## Fix

Every transient of the model decks now prints at 10 ps, the step limit that they already had, so its first step is 100 fs, and it still starts from the lane's held-source transient (`optran 0 0 0 50p 48n 0`). A run's points are ngspice's own time points either way. The block benches on the packaged supplies start the same way and print at 10 ps or more. The pulse generator carries the 32 and 62 fF trim caps.

`make deck-start` runs the pulse deck at every width code and the clock supply deck at every strobe code at slow and fast, with the 450 um and the 590 um channel:

All 272 decks ran to their end: at each of slow and fast and each of 450 and 590 um, the pulse deck at width codes 0 to 3 and the clock supply deck at strobe codes 0 to 63, with the 450 um deck at fast and code 9 among them. The sweep took 151.7 CPU minutes (one clock supply deck took 31 CPU s at slow, so the whole sweep was run and not the reduced one), on the model decks with the schematic blocks and the extracted front end (`make deck-start`, run folder `build/deck_start`).

The lane bench's own transient still prints at 1 ps after its held-source transient, so its first step is 10 fs. It has not been changed or run here.
