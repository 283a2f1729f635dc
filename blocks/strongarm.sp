* strongarm comparator

.subckt strongarm inp inn clk trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4 outp outn dec vdd vss

* Junctions and finger counts are those of the drawn cell. Every finger is at least 0.3u wide,
* a contact with its enclosure, so none is drawn as a dogbone. A contacted end is 0.34u long and
* a diffusion shared by two fingers 0.38u. Devices of an even finger count are drawn with the
* drain on the shared diffusions, as the kit's own netlist formulas take it.

* clocked tail
XMT tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u $ as wide as the pair, so the tail node falls within the clock edge

* input pair
* The termination puts the inputs at 0.65 of the supply, which gives this minimum-length
* pair enough current to integrate in under 100 ps at the slow corner.
XMIP dp inp tail vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u $ offset sigma 3.1 mV a device (Avt 3.9 mV.um)
XMIN dn inn tail vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u $ matches XMIP

* cross-coupled latch
XMLNP xp xn dp vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ a quarter of the pair, so the latch nodes stay light
XMLNN xn xp dn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ matches XMLNP
XMLPP xp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores the winning node, and a wider one slowed the split in trials
XMLPN xn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XMLPP

* precharge
* Every node must be back at vdd well inside the 800 ps reset at the slow corner, else
* the last decision leaves dp and dn apart and the comparator gains hysteresis.
XMRXP xp clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ xp back at vdd well before the next edge at slow
XMRXN xn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ matches XMRXP
XMRDP dp clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ dp and the trim segments back at vdd well before the next edge at slow
XMRDN dn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ matches XMRDP

* auxiliary tail
XMTA auxtail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ wide, so the top threshold codes drop little across it

* threshold bank on dn
* The bank is binary in width at one length. The step falls steeply with length (a 1.5u unit
* gave an eighth of it), so 1u at twice the old 0.15u width keeps the old bank's step.
XMH0 dn thr0 auxtail vss sg13_lv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 3.7 mV a code at typical and 3.6 at slow on the front end's inputs, with the gate at the code bit
XMH1 dn thr1 auxtail vss sg13_lv_nmos w=0.6u l=1.0u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice XMH0
XMH2 dn thr2 auxtail vss sg13_lv_nmos w=1.2u l=1.0u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ twice XMH1
XMH3 dn thr3 auxtail vss sg13_lv_nmos w=2.4u l=1.0u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u $ twice XMH2
XMH4 dn thr4 auxtail vss sg13_lv_nmos w=4.8u l=1.0u ng=4 ad=0.912p as=1.272p pd=6.32u ps=9.32u $ twice XMH3

* threshold dummies on dp
XMDH0 dp vss auxtail vss sg13_lv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, mirrors XMH0, so dp carries the junction and overlap of dn
XMDH1 dp vss auxtail vss sg13_lv_nmos w=0.6u l=1.0u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off, mirrors XMH1
XMDH2 dp vss auxtail vss sg13_lv_nmos w=1.2u l=1.0u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ off, mirrors XMH2
XMDH3 dp vss auxtail vss sg13_lv_nmos w=2.4u l=1.0u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u $ off, mirrors XMH3
XMDH4 dp vss auxtail vss sg13_lv_nmos w=4.8u l=1.0u ng=4 ad=0.912p as=1.272p pd=6.32u ps=9.32u $ off, mirrors XMH4

* trim sign
* The trim is sign and magnitude. trim0..trim3 switch binary input segments beside the pair,
* and trim4 picks the side whose segments reach the tail, so codes 0x00 and 0x10 are both
* zero and the offset moves monotonically from -15 to +15 steps. Switched input width is used
* rather than bank current, because a current bank on dp or dn changes its step with the
* charge that its floating source node keeps from the reset phase.
* Each side switch has a local inverter of its own of one size. The falling tail pulls on the
* 12u switch gate through its overlap, and a gate driven by a weaker inverter than the other
* side's lost part of its step (0.8 times the inn side's).
XMSGN trimb trim4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the gate of XMSP through the tail's fall
XMSGP trimb trim4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XMSHN trimbb trimb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XMSGN, so both side switches see the same drive
XMSHP trimbb trimb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XMSGP
XMSP sidep trimb tail vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u $ twice the pair, because the segments' current through a 12u one compressed the top codes by a tenth
XMSN siden trimbb tail vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u $ matches XMSP

* trim segments on inp, add to the input while trim4 is low
* Every bit is made of 1u segment fingers and 2u switch fingers, one finger for each step.
* With a single finger a bit, the 0.6u step fell short of its share and the 3 to 4 carry was
* 6.2 mV against 2.5 mV for the step below it in one mismatch sample.
XMAP0 dp inp segp0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one step, 3.5 mV on average over the first six at typical and 2.2 at slow
XMWP0 segp0 trim0 sidep vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice its segment, because wider switches load the inputs and shorten the range
XMAP1 dp inp segp1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2 steps
XMWP1 segp1 trim1 sidep vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice its segment, because wider switches load the inputs and shorten the range
XMAP2 dp inp segp2 vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 4 steps
XMWP2 segp2 trim2 sidep vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ twice its segment, because wider switches load the inputs and shorten the range
XMAP3 dp inp segp3 vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ 8 steps
XMWP3 segp3 trim3 sidep vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ twice its segment, because wider switches load the inputs and shorten the range

* trim segments on inn, subtract while trim4 is high
XMAN0 dn inn segn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XMAP0
XMWN0 segn0 trim0 siden vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XMWP0
XMAN1 dn inn segn1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ matches XMAP1
XMWN1 segn1 trim1 siden vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ matches XMWP1
XMAN2 dn inn segn2 vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ matches XMAP2
XMWN2 segn2 trim2 siden vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ matches XMWP2
XMAN3 dn inn segn3 vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ matches XMAP3
XMWN3 segn3 trim3 siden vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ matches XMWP3

* output inverters
XMOPN outp xp vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u $ rail to rail into 10 fF of latch input and wire
XMOPP outp xp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ twice the nmos for balanced edges
XMONN outn xn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u $ matches XMOPN, so xp and xn see the same load
XMONP outn xn vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ matches XMOPP

* decision latch, set by outp and reset by outn
XMQN1 decq outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum nor
XMQN2 decq decb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum nor
XMQP1 decm outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum nor
XMQP2 decq decb decm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum nor
XMBN1 decb outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum nor
XMBN2 decb decq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum nor
XMBP1 decbm outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum nor
XMBP2 decb decq decbm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum nor

* dec buffer
XMDN dec decb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeps the mux wire off the latch
XMDP dec decb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos

.ends strongarm
