* segmented transmit H-bridge of the data lanes (the forwarded clock has clock_hbridge)
.subckt hbridge up dn code0 code1 code2 coilp coiln vdd vss

* bridge inputs from the pulse generator (about 25 um)
XCWU up vss cparasitic c=4f
XCWD dn vss cparasitic c=4f

* unit enables
* The strength code is static, so each unit is gated once by a PMOS in series with all of its step
* segments on both sides. up and dn never overlap, so one enable serves coilp and coiln.
* Minimum inverters, since the code never toggles during traffic.
XMPC1 unit1_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC1 unit1_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPC2 unit2_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC2 unit2_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPC4 unit4_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC4 unit4_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Enables are 1.5 times the sum of one side's segments of that unit, for about a third of the drop.
XMPE1 rail1 unit1_b vdd vdd sg13_lv_pmos w=53.25u l=0.13u ng=11 ad=9.8755p as=9.8755p pd=62.1709u ps=62.1709u
* rails run along the segment rows (about 40 um)
XCW1 rail1 vss cparasitic c=6f
XMPE2 rail2 unit2_b vdd vdd sg13_lv_pmos w=106.5u l=0.13u ng=21 ad=18.9671p as=18.9671p pd=119.0514u ps=119.0514u
XCW2 rail2 vss cparasitic c=6f
XMPE4 rail4 unit4_b vdd vdd sg13_lv_pmos w=213u l=0.13u ng=43 ad=37.0521p as=37.0521p pd=232.9135u ps=232.9135u
XCW4 rail4 vss cparasitic c=6f

* p side step drivers
* Step 0 turns on as soon as up rises. 14/7 um switches its gate in about 30 ps.
XMPPD0 p_g0 up vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
XMNPD0 p_g0 up vss vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* gate wires (about 25 um)
XCWP0 p_g0 vss cparasitic c=4f

* Step 1 slews for about 250 ps through the rppd in its pull-down, so the conductance rises with
* the current. The pull-down is 6.5 um because at 3 um its own resistance set the slew, and at slow
* the gate then reached its floor only at the end of the pulse. The 8 um pull-up lets go of the
* 63 um gate within about 60 ps at the end of the pulse.
XMPPD1 p_g1 up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNPD1 p_g1 up p_s1 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
XRPS1 p_s1 vss vss rppd w=1u l=2.5u b=0
XCWP1 p_g1 vss cparasitic c=4f

* Step 2 carries most of the final current. An rppd and cap_cmim delay holds it off for about
* 130 ps, and the 5 um pull-down stack then slews its 160 um gate over about 200 ps. The stack sets
* that slew, so it is faster at typical than at slow. At 6 um the typical lobe peaked at the end of
* the pulse, and at 4 um the slow gate was still above 0.5 V when the pulse ended.
* The NAND pull-up on up itself (16 um) releases it together with the other steps, because an
* inverter behind the delay left it on for about 100 ps after up fell.
XRP2 up p_d2 vss rppd w=1u l=6u b=0
XCP2 p_d2 vss cap_cmim w=3u l=3u
XMPPD2a p_g2 up vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMPPD2b p_g2 p_d2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNPD2a p_g2 up p_g2m vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNPD2b p_g2m p_d2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XCWP2 p_g2 vss cparasitic c=4f

* p side high-side segments
* Widths per unit of 1 are 3.5, 9 and 23 um for steps 0, 1 and 2, in units of 1, 2 and 4.
XMPPH10 coilp p_g0 rail1 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMPPH20 coilp p_g0 rail2 vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMPPH40 coilp p_g0 rail4 vdd sg13_lv_pmos w=14u l=0.13u ng=3 ad=3.1733p as=3.1733p pd=20.0267u ps=20.0267u
XMPPH11 coilp p_g1 rail1 vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.53p as=3.06p pd=9.68u ps=19.36u
XMPPH21 coilp p_g1 rail2 vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.06p as=4.59p pd=19.36u ps=29.04u
XMPPH41 coilp p_g1 rail4 vdd sg13_lv_pmos w=36u l=0.13u ng=7 ad=6.9943p as=6.9943p pd=43.8629u ps=43.8629u
XMPPH12 coilp p_g2 rail1 vdd sg13_lv_pmos w=23u l=0.13u ng=5 ad=4.692p as=4.692p pd=29.64u ps=29.64u
XMPPH22 coilp p_g2 rail2 vdd sg13_lv_pmos w=46u l=0.13u ng=9 ad=8.6889p as=8.6889p pd=54.5111u ps=54.5111u
XMPPH42 coilp p_g2 rail4 vdd sg13_lv_pmos w=92u l=0.13u ng=18 ad=15.64p as=17.3778p pd=98.12u ps=109.0222u

* p side low side
* The low side is on at idle and off while this side drives. The 8/4 um inverter turns it on
* within about 40 ps of the end of the pulse, so coilp swings only about 0.2 V below ground.
* The 25 um low sides of both ends set the decay after the pulse. At 30 um the lobe one UI after
* the centre was 10.2% of the peak at fast. The 5 um helper is on only while the other side
* drives, so the drive current still sees 30 um and the flat part of the lobe keeps its height.
XMPPL p_lg up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNPL p_lg up vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNPLS coilp p_lg vss vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.1p as=5.1p pd=32.04u ps=32.04u
XMNPLX coilp dn vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* n side step drivers
* Same sizes and timing as the p side.
XMPND0 n_g0 dn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
XMNND0 n_g0 dn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XCWN0 n_g0 vss cparasitic c=4f
XMPND1 n_g1 dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNND1 n_g1 dn n_s1 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
XRNS1 n_s1 vss vss rppd w=1u l=2.5u b=0
XCWN1 n_g1 vss cparasitic c=4f
XRN2 dn n_d2 vss rppd w=1u l=6u b=0
XCN2 n_d2 vss cap_cmim w=3u l=3u
XMPND2a n_g2 dn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMPND2b n_g2 n_d2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNND2a n_g2 dn n_g2m vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNND2b n_g2m n_d2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XCWN2 n_g2 vss cparasitic c=4f

* n side high-side segments
* Same widths as the p side.
XMPNH10 coiln n_g0 rail1 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMPNH20 coiln n_g0 rail2 vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMPNH40 coiln n_g0 rail4 vdd sg13_lv_pmos w=14u l=0.13u ng=3 ad=3.1733p as=3.1733p pd=20.0267u ps=20.0267u
XMPNH11 coiln n_g1 rail1 vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.53p as=3.06p pd=9.68u ps=19.36u
XMPNH21 coiln n_g1 rail2 vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.06p as=4.59p pd=19.36u ps=29.04u
XMPNH41 coiln n_g1 rail4 vdd sg13_lv_pmos w=36u l=0.13u ng=7 ad=6.9943p as=6.9943p pd=43.8629u ps=43.8629u
XMPNH12 coiln n_g2 rail1 vdd sg13_lv_pmos w=23u l=0.13u ng=5 ad=4.692p as=4.692p pd=29.64u ps=29.64u
XMPNH22 coiln n_g2 rail2 vdd sg13_lv_pmos w=46u l=0.13u ng=9 ad=8.6889p as=8.6889p pd=54.5111u ps=54.5111u
XMPNH42 coiln n_g2 rail4 vdd sg13_lv_pmos w=92u l=0.13u ng=18 ad=15.64p as=17.3778p pd=98.12u ps=109.0222u

* n side low side
* Same as the p side.
XMPNL n_lg dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNNL n_lg dn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNNLS coiln n_lg vss vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.1p as=5.1p pd=32.04u ps=32.04u
XMNNLX coiln up vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

.ends hbridge
