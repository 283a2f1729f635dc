* on-die supply decoupling
.subckt decoupling vdd vss

* gate-oxide capacitors
* About 12.7 fF/um2 at 1.2 V, ten times cap_cmim. The kit's transistor model carries no channel
* resistance for a gate capacitor, so the 12 um fingers damp nothing in simulation.
XMC1 vss vdd vss vss sg13_lv_nmos w=1000u l=12u ng=100 $ 150 pF, carries each pulse's charge
XMC2 vss vdd vss vss sg13_lv_nmos w=1000u l=12u ng=100 $ 150 pF

* damping branch
* The two 0.75 nH bonds against 300 pF alone gave a 46 ohm peak at 240 MHz, where a PRBS stream's
* bursts of bridge current have much of their spectrum. Three times that capacitance behind about
* sqrt(L/C) of rppd holds the peak to 2.8 ohm at 120 MHz, with 0.35 ohm left at 1.25 GHz.
XRD vdd damp vss rppd w=270u l=0.5u b=0 $ about 1.5 ohm, heads included
XMD vss damp vss vss sg13_lv_nmos w=6000u l=12u ng=600 $ 900 pF

.ends decoupling
