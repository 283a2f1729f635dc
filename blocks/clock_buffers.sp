* clock buffers

* static latch with complementary outputs, transparent while en is high
.subckt clock_buffers_latch d d_n en en_n q q_n vdd vss
* Write both storage nodes through their own pass gates, so q and q_n switch together and
* the four phases stay evenly spaced.
XMN1 s en d vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ pass, overwrites the keeper
XMP1 s en_n d vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.5 times the nmos for balanced edges
XMN2 s_n en d_n vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ pass, overwrites the keeper
XMP2 s_n en_n d_n vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.5 times the nmos for balanced edges
* Skew the two keepers on purpose, because an exactly symmetric pair lets the divider sit at
* its mid-rail balance point after power-up and never start. The nmos are equal, and the pmos
* that drives s is twice the one that drives s_n.
XMN3 s_n s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, the pass gates win
XMP3 s_n s vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak keeper
XMN4 s s_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, same as XMN3
XMP4 s s_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ twice XMP3, pulls s up harder to break the balance point
* buffer outputs
XMN5 q s_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the next latch pass gates and a phase driver
XMP5 q s_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.5 times the nmos for balanced edges
XMN6 q_n s vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the next latch pass gates and a phase driver
XMP6 q_n s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.5 times the nmos for balanced edges
.ends clock_buffers_latch

* phase output driver
.subckt clock_buffers_phase a y vdd vss
XMN1 mid a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ isolates the latch from the wire
XMP1 mid a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ 1.5 times the nmos for balanced edges
XMN2 y mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the deserialiser clock inputs and 60 um of wire
XMP2 y mid vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times the nmos for balanced edges
.ends clock_buffers_phase

.subckt clock_buffers ck ck_even ck_odd ck0 ck90 ck180 ck270 vdd vss

* buffer input
XMNI1 ckb ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ light load on the strobe line output
XMPI1 ckb ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.5 times the nmos for balanced edges
XMNI2 ckd ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the divider clock and the even and odd splitter
XMPI2 ckd ckb vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times the nmos for balanced edges

* divide by two
XLA b_n b ckb ckd a a_n vdd vss clock_buffers_latch
XLB a a_n ckd ckb b b_n vdd vss clock_buffers_latch

* quarter-rate phase drivers
XP0 b ck0 vdd vss clock_buffers_phase
XP90 a_n ck90 vdd vss clock_buffers_phase
XP180 b_n ck180 vdd vss clock_buffers_phase
XP270 a ck270 vdd vss clock_buffers_phase

* split even and odd
* Take the strobe clocks straight from the divider clock, so every quarter-rate phase edge lands
* 20 to 40 ps before the next strobe edge at typical. That keeps it 150 ps clear of nrz changes
* 150 to 550 ps after a strobe edge at the deserialiser's port. The deserialiser delays each phase
* a little more than its own data.
XMNS1 e1 ckd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ splitter, odd side
XMPS1 e1 ckd vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ 1.5 times the nmos for balanced edges
XMNS2 o1 vdd ckd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ always-on pass matching the odd-side inverter
XMPS2 o1 vss ckd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ sized like the odd-side inverter
XMNS3 e2 e1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ predriver, fanout of four to the driver
XMPS3 e2 e1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times the nmos for balanced edges
XMNS4 o2 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ predriver, fanout of four to the driver
XMPS4 o2 o1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times the nmos for balanced edges
* tie the two sides together
XMNX1 o2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak cross-couple pulls the two crossings together
XMPX1 o2 e2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ 1.5 times the nmos for balanced edges
XMNX2 e2 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak cross-couple pulls the two crossings together
XMPX2 e2 o2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ 1.5 times the nmos for balanced edges

* comparator clock drivers
XMNE ck_even o2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two StrongARM clock inputs and wire in 40 to 60 ps
XMPE ck_even o2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 1.5 times the nmos for balanced edges
XMNO ck_odd e2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two StrongARM clock inputs and wire in 40 to 60 ps
XMPO ck_odd e2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 1.5 times the nmos for balanced edges

* wire loads
XCW1 ck_even vss cparasitic c=15f $ 100 um to the even comparators
XCW2 ck_odd vss cparasitic c=15f $ 100 um to the odd comparators
XCW3 ck0 vss cparasitic c=9f $ 60 um to the deserialiser
XCW4 ck90 vss cparasitic c=9f $ 60 um to the deserialiser
XCW5 ck180 vss cparasitic c=9f $ 60 um to the deserialiser
XCW6 ck270 vss cparasitic c=9f $ 60 um to the deserialiser
XCW7 ckd vss cparasitic c=3f $ 20 um across the divider

.ends clock_buffers
