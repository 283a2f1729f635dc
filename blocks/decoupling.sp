* on-die supply decoupling
.subckt decoupling vdd vss

* gate-oxide capacitors
* About 12.7 fF/um2 at 1.2 V, ten times cap_cmim, so 300 pF takes about 0.024 mm2 beside the bridge.
* The 12 um fingers keep each channel's series resistance near an ohm, which damps the bond
* inductance against this capacitance.
XMC1 vss vdd vss vss sg13_lv_nmos w=1000u l=12u ng=100 $ 150 pF
XMC2 vss vdd vss vss sg13_lv_nmos w=1000u l=12u ng=100 $ 150 pF

.ends decoupling
