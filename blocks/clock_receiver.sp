* clock receiver
.subckt clock_receiver ckp ckn ck vdd vss

* input routing from the termination, about 40 um each
XCW1 ckp vss cparasitic c=6f
XCW2 ckn vss cparasitic c=6f

* AC coupling
* The coil sits at vdd/2, which leaves an NMOS pair no room for a tail,
* so the inputs are AC coupled and the gates re-biased near 0.75*vdd.
* 216 fF is about ten times the pair gate load, so the lobe loses about 10%.
XC1 ckp gp cap_cmim w=12u l=12u
XC2 ckn gn cap_cmim w=12u l=12u
* 20 kohm with 216 fF puts the high-pass corner near 37 MHz, far below the lobe spectrum
XR1 gbias gp vss rppd w=0.5u l=38u b=0
XR2 gbias gn vss rppd w=0.5u l=38u b=0

* gate bias
* 40 kohm divider draws 30 uA
XR3 vdd gbias vss rppd w=0.5u l=19u b=0
XR4 gbias vss vss rppd w=0.5u l=58u b=0
* 150 fF holds gbias against the pair's gate coupling
XC3 gbias vss cap_cmim w=10u l=10u

* tail reference
* 11 kohm from vdd gives about 50 uA, so the tails follow vdd and the rppd corner
XR5 vdd nref vss rppd w=0.5u l=21u b=0
* long devices for a mirror ratio that holds over corners
XMN1 nref nref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4x the reference, about 200 uA for each gain stage
XMN2 taila nref vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMN3 tailb nref vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* 2x the reference, about 100 uA for each lobe detector
XMN4 tails nref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMN5 tailr nref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* first gain stage
* 4u pair, about 2.3 of gain a stage on the main lobe
XMN6 bn gp taila vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMN7 bp gn taila vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* 3.5 kohm drops 0.35 V at 100 uA, which is the right gate level for the next pair
XR6 vdd bn vss rppd w=1u l=13.3u b=0
XR7 vdd bp vss rppd w=1u l=13.3u b=0

* second gain stage
* same pair as the first stage, driven at the 0.85 V output level of the first
XMN8 an bp tailb vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMN9 ap bn tailb vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* Each 4 kohm load is tapped at three quarters of its drop. A lobe detector fires
* when one output passes the other side's tap, which happens when the pair current
* splits about 4:3, so the trip level follows the pair overdrive and not a fixed voltage.
* The tap was placed between the main and return lobes of the stand-in transmitter
* doublet (53 mV, return lobe 0.43 to 0.51 of it). It does not follow the lobe amplitude.
XR8 vdd tapn vss rppd w=1u l=11.3u b=0
XR9 tapn an vss rppd w=1u l=3.8u b=0
XR10 vdd tapp vss rppd w=1u l=11.3u b=0
XR11 tapp ap vss rppd w=1u l=3.8u b=0

* set detector
* ap against tapn, sb low during a positive main lobe
* 2u pair for gain at the tap crossing, 1u mirror to keep sb light
XMN10 sb ap tails vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN11 sm tapn tails vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1 sm sm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 sb sm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset detector
* an against tapp, rb low during a negative main lobe
XMN12 rb an tailr vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN13 rm tapp tailr vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 rm rm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 rb rm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* set and reset pulses
* 2u/0.5u puts the trip point high, so a pulse starts before sb or rb is halfway down
XMN14 set sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP5 set sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN15 reset rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP6 reset rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* set-reset latch
* 1u pull-downs against 0.5u latch pull-ups, so a set or reset pulse that only
* reaches 0.7 V still flips the latch
XMN16 qb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN17 q reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN18 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP7 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN19 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP8 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* first inverters
* small, to keep the load on the latch low
XMN20 xa q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP9 xa q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN21 xb qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP10 xb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* edge aligner
* A set pulls qb down directly but q only through the latch, and a reset does the
* reverse. Cross-coupled inverters 1.2x the first inverters hold xa and xb until
* both q and qb have moved, so ck rises and falls with nearly the same delay.
* At 0.6x the duty error was 25 ps instead of 7 ps.
XMN22 xa xb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP11 xa xb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN23 xb xa vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP12 xb xa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* output driver
* 2u/4u for the strobe line input (about 10 fF) and 50 um of wire
XMN24 ck xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP13 ck xa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same load on xb as on xa, to keep the aligned pair balanced
XMN25 ckdummy xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP14 ckdummy xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCW3 ck vss cparasitic c=7.5f

.ends clock_receiver
