* strongarm comparator

.subckt strongarm inp inn clk trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4 outp outn dec vdd vss

* clocked tail, close to the pair width so the tail node falls within the clock edge
XMT tail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* input pair at minimum length for current at a 0.6 V common mode, offset sigma 3.1 mV a device (Avt 3.9 mV.um)
XMIP dp inp tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMIN dn inn tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* cross-coupled nmos, a sixth of the pair so the latch nodes stay light
XMLNP xp xn dp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLNN xn xp dn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cross-coupled pmos, only restores the winning node to vdd
XMLPP xp xn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLPN xn xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch node precharge, resets within 100 ps of the falling clock
XMRXP xp clk vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMRXN xn clk vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* integrating node precharge, small because it only has to win against the banks
* Keep dp and dn precharged to vdd. Left to the latch nmos, an enabled bank unit pulls its side down during reset and adds about 20 mV of threshold.
XMRDP dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRDN dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* auxiliary tail, wide so that code 31 (about 0.5 mA) drops little across it
XMTA auxtail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* threshold bank on dn, binary widths at l=1.15u, about 16 uA a unit with the gate at the code bit
XMH0 dn thr0 auxtail vss sg13_lv_nmos w=0.15u l=1.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMH1 dn thr1 auxtail vss sg13_lv_nmos w=0.3u l=1.15u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMH2 dn thr2 auxtail vss sg13_lv_nmos w=0.6u l=1.15u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMH3 dn thr3 auxtail vss sg13_lv_nmos w=1.2u l=1.15u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMH4 dn thr4 auxtail vss sg13_lv_nmos w=2.4u l=1.15u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* trim segments beside the input pair, 0.55u a step (4.6% of the pair width), trim4 adds 16 steps on the inp side
* The trim is switched input width rather than bank current. A long low-current bank device adds more gate capacitance to its node than current, so its step changes sign.
XMS0 dn inn seg0 vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XMW0 seg0 trim0 tail vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XMS1 dn inn seg1 vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XMW1 seg1 trim1 tail vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XMS2 dn inn seg2 vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
XMW2 seg2 trim2 tail vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
XMS3 dn inn seg3 vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XMW3 seg3 trim3 tail vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XMS4 dp inp seg4 vss sg13_lv_nmos w=8.8u l=0.13u ng=1 ad=2.992p as=2.992p pd=18.28u ps=18.28u
XMW4 seg4 trim4 tail vss sg13_lv_nmos w=8.8u l=0.13u ng=1 ad=2.992p as=2.992p pd=18.28u ps=18.28u

* trim dummy segment, evens out the 15 and 16 steps of drain load
XMS5 dn inn seg5 vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XMW5 seg5 vss tail vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u

* threshold dummies with the gate at vss, same junction load on dp
XMDH0 dp vss auxtail vss sg13_lv_nmos w=0.15u l=1.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDH1 dp vss auxtail vss sg13_lv_nmos w=0.3u l=1.15u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDH2 dp vss auxtail vss sg13_lv_nmos w=0.6u l=1.15u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMDH3 dp vss auxtail vss sg13_lv_nmos w=1.2u l=1.15u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMDH4 dp vss auxtail vss sg13_lv_nmos w=2.4u l=1.15u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* wire loads, clk 13 um, auxtail 10 um, dp and dn 7 um each
XCW1 clk vss cparasitic c=2f
XCW2 auxtail vss cparasitic c=1.5f
XCW3 dp vss cparasitic c=1f
XCW4 dn vss cparasitic c=1f

* output inverters, rail to rail into 10 fF of latch input and wire
XMOPN outp xp vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMOPP outp xp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMONN outn xn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMONP outn xn vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u

* decision latch, minimum nor pair, set by outp and reset by outn
XMQN1 decq outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQN2 decq decb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQP1 decm outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMQP2 decq decb decm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBN1 decb outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBN2 decb decq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBP1 decbm outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBP2 decb decq decbm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* dec buffer, keeps the mux wire off the latch
XMDN dec decb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP dec decb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends strongarm
