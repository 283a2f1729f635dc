* receive coil termination
.subckt termination rxp rxn vdd vss

* common-mode divider
* The common mode sits at 0.65 of the supply rather than half of it, because the StrongARM's
* nmos pair needs the extra overdrive to decide within its half period at the slow corner.
* A self-biased inverter holds its output near half the supply over any sensible skew, so an
* rppd divider sets it. Both legs are rppd, so the ratio holds over the resistor corners.
XRT vdd cm vss rppd w=0.5u l=13.5u b=0 $ 7 kohm, about 60 uA through both legs at typical
XRB cm vss vss rppd w=0.5u l=25u b=0 $ 13 kohm

* cm decoupling
XC1 cm vss cap_cmim w=26u l=26u $ 1 pF, below 200 ohm above 1 GHz and a 30 MHz corner with the divider

* damping legs
* 120 ohm a leg (240 ohm across the coil) gives the 11.5 nH, 270 fF tank a Q near 1.2,
* so the 3 GHz ringing has died one UI after the return lobe. Legs above 200 ohm
* let the first lobe overshoot by more than 20%.
XR1 cm rxp vss rppd w=4u l=1.6u b=0 $ 120 ohm
XR2 cm rxn vss rppd w=4u l=1.6u b=0 $ 120 ohm

.ends termination
