* forwarded-clock transmit H-bridge
* The data bridge's step 0 and low sides at the clock's sizes, at full strength. The clock pulse (about
* 115 ps at typical) is over before a slewed step would switch, so there are no steps 1 and 2, and
* the strength code is fixed, so its three unit rails are one.
.subckt clock_hbridge up dn coilp coiln vdd vss

* bridge inputs from the pulse generator (about 25 um)
XCWU up vss cparasitic c=4f
XCWD dn vss cparasitic c=4f

* header
* The data bridge's three unit enables side by side (53.25, 106.5 and 213 um), always on: about a third
* of the drop, which sets the clock lobe near 100 mV at slow with the 70 um segments.
XMPE rail vss vdd vdd sg13_lv_pmos w=372.75u l=0.13u ng=75 ad=65.8947p as=65.8947p pd=414.1358u ps=414.1358u
* rail along the segment rows (about 40 um, three rows)
XCW rail vss cparasitic c=18f

* p side driver
* 16/8 um switches the 70 um segment within the clock pulse at slow.
XMPPD0 p_g0 up vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNPD0 p_g0 up vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* gate wire (about 25 um)
XCWP0 p_g0 vss cparasitic c=4f

* p side high side
* 70 um, the data bridge's 10, 20 and 40 um step-0 segments of units 1, 2 and 4 at the clock's size
XMPPH coilp p_g0 rail vdd sg13_lv_pmos w=70u l=0.13u ng=14 ad=11.9p as=17p pd=74.76u ps=106.8u

* p side low side
* 240 um, on at idle: the slow decay keeps the clock return lobe under 0.36 of the main lobe at slow
* (0.38 at 160 um). The 16/20 um driver turns it off as the high side turns on; a 10 um pull-up let
* the return lobe grow to 0.41 at slow.
XMPPL p_lg up vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNPL p_lg up vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMNPLS coilp p_lg vss vss sg13_lv_nmos w=240u l=0.13u ng=48 ad=40.8p as=42.5p pd=256.32u ps=267u

* n side driver
* Same sizes as the p side.
XMPND0 n_g0 dn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNND0 n_g0 dn vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCWN0 n_g0 vss cparasitic c=4f

* n side high side
XMPNH coiln n_g0 rail vdd sg13_lv_pmos w=70u l=0.13u ng=14 ad=11.9p as=17p pd=74.76u ps=106.8u

* n side low side
XMPNL n_lg dn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNNL n_lg dn vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMNNLS coiln n_lg vss vss sg13_lv_nmos w=240u l=0.13u ng=48 ad=40.8p as=42.5p pd=256.32u ps=267u

.ends clock_hbridge
