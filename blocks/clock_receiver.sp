* clock receiver
.subckt clock_receiver ckp ckn ck vdd vss

* The trip follows the lobe through gain control and not through a peak-set threshold.
* A peak detector on the second-stage outputs is compared with a replica of their rest
* level, and the difference steals reference current from the first stage, so the fixed
* tap trip stays above the return lobe. Blanking after each ck edge was left out because
* a return lobe above the trip is a stable lock with or without it.
* Between lobes the coil holds about 10 mV of the return lobe's sign, which the two stages
* amplify about seven times at rest, so a few mV of stage or detector offset leaves one
* detector resting at its trip. Two slow loops bias the input gates to take that offset out.

* input routing from the termination, about 40 um each
XCW1 ckp vss cparasitic c=6f
XCW2 ckn vss cparasitic c=6f

* AC coupling
* 216 fF is about ten times the pair gate load, so the lobe loses about 10%.
XC1 ckp gp cap_cmim w=12u l=12u
XC2 ckn gn cap_cmim w=12u l=12u

* offset loop
* Each gate takes its bias from the opposite tap through a low-pass, so the loop holds the
* two stages' mean output difference near zero and sets the gates at the taps' level.
* 50 kohm of rhigh keeps the tap loading near 1 fF
XRF1 tapn lfp vss rhigh w=0.5u l=17u b=0
XRF3 tapp lfn vss rhigh w=0.5u l=17u b=0
* 486 fF across the pair, about 26 ns for the difference, while the common mode settles at once
XCF lfp lfn cap_cmim w=18u l=18u
* 20 kohm with the other gate feed puts the input high-pass near 55 MHz
XRF2 lfp gp vss rppd w=0.5u l=38u b=0
XRF4 lfn gn vss rppd w=0.5u l=38u b=0

* detector balance loop
* The detectors' own offsets lie outside the first loop. Their outputs rest in their linear
* range, so the mean of sb against rb tells which detector sits nearer its trip, and that
* difference shifts the gates the other way.
* A narrow pmos and 40 kohm of rhigh for each low-pass. The pmos isolates sb from the resistor,
* because 1.3 fF of rhigh on sb raised the slow trip by 23 mV.
XMPD1 sb vss sbi vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRD1 sbi sbf vss rhigh w=0.5u l=13.5u b=0
XMPD2 rb vss rbi vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRD2 rbi rbf vss rhigh w=0.5u l=13.5u b=0
* 864 fF across the pair, about 60 ns for the difference
XCD sbf rbf cap_cmim w=24u l=24u
* 40 kohm, a third of the gate bias weight
XRD3 sbf gp vss rppd w=0.5u l=76u b=0
XRD4 rbf gn vss rppd w=0.5u l=76u b=0

* tail reference
* 11 kohm from vdd gives about 50 uA, so the tails follow vdd and the rppd corner
XR5 vdd nref vss rppd w=0.5u l=21u b=0
* long devices for a mirror ratio that holds over corners
XMN1 nref nref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4x the reference, about 200 uA for the second gain stage
XMN3 tailb nref vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* 2x the reference, about 100 uA for each lobe detector
XMN4 tails nref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMN5 tailr nref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* controlled reference for the first stage
* same 11 kohm and diode as the fixed reference, so the first stage starts at 200 uA
XR12 vdd nref1 vss rppd w=0.5u l=21u b=0
XMN26 nref1 nref1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 taila nref1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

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
* Each 4 kohm load is tapped at 0.71 of its drop. A lobe detector fires when one output
* passes the other side's tap. With the first cut's 0.75 tap, gain control alone still let
* 164 mV stand-in lobes lock onto the return lobe at typical.
XR8 vdd tapn vss rppd w=1u l=10.7u b=0
XR9 tapn an vss rppd w=1u l=4.4u b=0
XR10 vdd tapp vss rppd w=1u l=10.7u b=0
XR11 tapp ap vss rppd w=1u l=4.4u b=0

* peak detector
* pk holds max(ap, an) less one Vgs. 2u followers moved pk by only 15 mV on a 0.7 V lobe.
XMN27 vdd ap pk vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN28 vdd an pk vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* about 1.5 uA of bleed, so pk droops about 25 mV between lobes
XMN29 pk nref vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 54 fF
XCPK pk vss cap_cmim w=6u l=6u

* common-mode replica
* A quarter of the reference through 80 squares sits about 0.7 of the second stage's load
* drop below vdd, so the gain-control threshold follows the loads, the tails and the supply.
XMN31 cmref nref vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR13 vdd cmref vss rppd w=0.5u l=39.9u b=0
* 12u at the whole bleed matches the two 6u peak followers sharing theirs
XMN32 vdd cmref pkr vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XMN33 pkr nref vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCPR pkr vss cap_cmim w=6u l=6u

* gain control
* A stealer driven by pk alone rests at vdd less the load drop and two thresholds, which
* passes its own threshold at fast devices, 125 C and 1.14 V and takes the whole first-stage
* reference. The pair compares pk with the replica instead, so the stealer takes little
* current at rest at every corner.
* quarter of the reference, about 14 uA, for the pair's tail
XMN34 pref nref vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP15 pref pref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP16 gcs pref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pmos pair, because pk sits only 0.34 V above vss at slow devices and -40 C
* 8u near weak inversion switches within about 100 mV
XMP17 dgc pkr gcs vdd sg13_lv_pmos w=8u l=0.26u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMP18 vss pk gcs vdd sg13_lv_pmos w=8u l=0.26u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* 6:1 steals up to about 80 uA, more than the first-stage reference. At 10:1 the loop
* hunted from cycle to cycle and spread the edges by up to 37 ps.
XMN35 dgc dgc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN30 nref1 dgc vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u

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
* 2u pull-downs against 1u latch pull-ups, so a set or reset pulse that only
* reaches 0.7 V still flips the latch
XMN16 qb set vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN17 q reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN18 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP7 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN19 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP8 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* first inverters
* twice the first cut with the latch and aligner, which took the duty error from 7 to 2 ps
XMN20 xa q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP9 xa q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN21 xb qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP10 xb qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* edge aligner
* A set pulls qb down directly but q only through the latch, and a reset does the
* reverse. Cross-coupled inverters 1.2x the first inverters hold xa and xb until
* both q and qb have moved, so ck rises and falls with nearly the same delay.
XMN22 xa xb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP11 xa xb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN23 xb xa vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP12 xb xa vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* output driver
* 2u/4u for the strobe line input (about 10 fF) and 50 um of wire
XMN24 ck xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP13 ck xa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same load on xb as on xa, to keep the aligned pair balanced
XMN25 ckdummy xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP14 ckdummy xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCW3 ck vss cparasitic c=7.5f

.ends clock_receiver
