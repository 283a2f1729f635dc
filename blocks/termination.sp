* receive coil termination
.subckt termination rxp rxn vdd vss

* common-mode bias
* l=0.3u keeps the crowbar current near 100 uA at typical while the
* node impedance stays below 1 kohm
XMN1 cm cm vss vss sg13_lv_nmos w=3u l=0.3u ng=3 ad=0.68p as=0.68p pd=5.36u ps=5.36u
* pmos at 4.7x the nmos width holds cm between 0.57 and 0.63 V over the corners
XMP1 cm cm vdd vdd sg13_lv_pmos w=14u l=0.3u ng=7 ad=2.72p as=2.72p pd=18.72u ps=18.72u

* cm decoupling
* 1 pF holds cm below 200 ohm above 1 GHz, where the inverter alone is near 700 ohm
XC1 cm vss cap_cmim w=26u l=26u

* damping legs
* 120 ohm a leg (240 ohm across the coil) gives the 11.5 nH, 270 fF tank a Q near 1.2,
* so the 3 GHz ringing has died one UI after the return lobe. Legs above 200 ohm
* let the first lobe overshoot by more than 20%.
XR1 cm rxp vss rppd w=4u l=1.6u b=0
XR2 cm rxn vss rppd w=4u l=1.6u b=0

* cm wiring between the legs (about 20 um)
XCW1 cm vss cparasitic c=3f

.ends termination
