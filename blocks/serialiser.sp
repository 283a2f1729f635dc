* 4:1 serialiser
.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss

* phase buffers
* Two equal inverters on every phase, so a rising and a falling phase see the same
* pair of delays and the complementary windows keep their crossing.
* 0.42u/0.84u first stage keeps the load on the phase generator near 2 fF
Xph0a ck0 ck0_n vdd vss serialiser_inv wn=0.42e-6 wp=0.84e-6
Xph90a ck90 ck90_n vdd vss serialiser_inv wn=0.42e-6 wp=0.84e-6
Xph180a ck180 ck180_n vdd vss serialiser_inv wn=0.42e-6 wp=0.84e-6
Xph270a ck270 ck270_n vdd vss serialiser_inv wn=0.42e-6 wp=0.84e-6
* 0.84u/1.68u drives two mux gates, one flip-flop clock pair and the wire (about 12 fF)
Xph0b ck0_n c0 vdd vss serialiser_inv wn=0.84e-6 wp=1.68e-6
Xph90b ck90_n c90 vdd vss serialiser_inv wn=0.84e-6 wp=1.68e-6
Xph180b ck180_n c180 vdd vss serialiser_inv wn=0.84e-6 wp=1.68e-6
Xph270b ck270_n c270 vdd vss serialiser_inv wn=0.84e-6 wp=1.68e-6
* phase wiring, about 40 um each
XCW1 c0 vss cparasitic c=6f
XCW2 c90 vss cparasitic c=6f
XCW3 c180 vss cparasitic c=6f
XCW4 c270 vss cparasitic c=6f

* capture clock
* The whole nibble is captured on ck270 and the second half is moved again on ck90.
* Each retimed bit then changes one UI, less its clock-to-Q, from either edge of its own window.
* The nibble must hold until 250 ps after ck270 rises at the pins, because the capture
* clock passes four inverters before it reaches the flip-flops.
* 0.6u/1.2u then 0.84u/1.68u drive the clock gates of four flip-flops (about 8 fF)
Xcap_n c270 cap_n vdd vss serialiser_inv wn=0.6e-6 wp=1.2e-6
Xcap_p cap_n cap_p vdd vss serialiser_inv wn=0.84e-6 wp=1.68e-6
XCW5 cap_p vss cparasitic c=3f
XCW6 cap_n vss cparasitic c=3f

* capture rank
Xcap0 d0 cap_n cap_p q0 vdd vss serialiser_dff
Xcap1 d1 cap_n cap_p q1 vdd vss serialiser_dff
Xcap2 d2 cap_n cap_p h2 vdd vss serialiser_dff
Xcap3 d3 cap_n cap_p h3 vdd vss serialiser_dff

* second-half clock
* minimum-size pair, two flip-flops only
Xret_n c90 ret_n vdd vss serialiser_inv wn=0.42e-6 wp=0.84e-6
Xret_p ret_n ret_p vdd vss serialiser_inv wn=0.42e-6 wp=0.84e-6

* second-half rank
Xret2 h2 ret_n ret_p q2 vdd vss serialiser_dff
Xret3 h3 ret_n ret_p q3 vdd vss serialiser_dff

* retimed bits to the mux, about 20 um each
XCW7 q0 vss cparasitic c=3f
XCW8 q1 vss cparasitic c=3f
XCW9 q2 vss cparasitic c=3f
XCW10 q3 vss cparasitic c=3f

* window gates
* Bit windows: d0 ck0.ck270, d1 ck0.ck90, d2 ck90.ck180, d3 ck180.ck270.
* The phase that opens a window always takes the top of the stack, so the four
* windows open with the same delay.
Xwin0 q0 c0 c270 t0 vdd vss serialiser_nand3
Xwin1 q1 c90 c0 t1 vdd vss serialiser_nand3
Xwin2 q2 c180 c90 t2 vdd vss serialiser_nand3
Xwin3 q3 c270 c180 t3 vdd vss serialiser_nand3

* merge
* Each merge gate has both stack orders in parallel, so every window boundary charges
* the same stack node. A plain nand4 here opened the four boundaries up to 50 ps apart.
Xpair01 t0 t1 pair01 vdd vss serialiser_nand2
Xpair23 t2 t3 pair23 vdd vss serialiser_nand2
Xmerge pair01 pair23 merged_n vdd vss serialiser_nor2

* output driver
* 1.5u/3u gives 20 to 80% edges near 60 ps into the pulse generator input and 30 um of wire (about 10 fF)
Xdrv merged_n dout vdd vss serialiser_inv wn=1.5e-6 wp=3e-6

.ends serialiser

* inverter
.subckt serialiser_inv a y vdd vss wn=0.42e-6 wp=0.84e-6
* sized by the caller
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends serialiser_inv

* window gate
.subckt serialiser_nand3 data open close y vdd vss
* The 3-stack pull-down is made stronger than the single pull-up, so at a boundary
* between two 1 bits the next gate turns on before the last one lets go (no dip on dout).
* Data sits at the bottom of the stack because it is settled before either clock moves.
* 1.2u a device, about 2.5x the pull-up of one 0.84u pmos
XMN1 y open n1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN2 n1 close n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN3 n2 data vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 0.84u pull-ups, deliberately the slower edge
XMP1 y open vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP2 y close vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP3 y data vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* gate to merge wiring, about 10 um
XCW1 y vss cparasitic c=1.5f
.ends serialiser_nand3

* merge gate
.subckt serialiser_nand2 a b y vdd vss
* two 0.8u stacks, a over b and b over a, act as one 1.6u stack with no preferred input
XMN1 y a n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 n1 b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN3 y b n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN4 n2 a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* 1.2u pull-ups, widened with the nor2 pull-downs so that a dout rise comes slightly
* ahead of a fall and a 1 bit is never the narrower one
XMP1 y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP2 y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends serialiser_nand2

* merge gate
.subckt serialiser_nor2 a b y vdd vss
* 0.8u pull-downs, stronger than the pmos stacks for the same reason as the nand2 pull-ups
XMN1 y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 y b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* two 1.2u stacks in both orders, together about as strong as one 0.6u nmos
XMP1 y a p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP2 p1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP3 y b p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP4 p2 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends serialiser_nor2

* clocked-inverter flip-flop, rising edge
* Each stage can only pull its output one way while clkn and clkp are both high or both low,
* so the inverter skew between the local clock pair opens no path from d to q. q is held
* dynamically while the clock is low and m while it is high, at most 1.6 ns each.
.subckt serialiser_dff d clkn clkp q vdd vss

* master, transparent while the clock is low
* 0.42u/0.84u stack settles the 1 fF master node in well under 100 ps
XMP1 p1 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.1428p pd=2.36u ps=0.34u
XMP2 m clkp p1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.1428p as=0.2856p pd=0.34u ps=2.36u
XMN2 m clkn n1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.0714p pd=1.52u ps=0.34u
XMN1 n1 d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.0714p as=0.1428p pd=0.34u ps=1.52u

* slave, transparent while the clock is high
* 0.6u/1.2u stack drives one window gate and 20 um of wire
XMP3 p2 m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.204p pd=3.08u ps=0.34u
XMP4 q clkn p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.204p as=0.408p pd=0.34u ps=3.08u
XMN4 q clkp n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.102p pd=1.88u ps=0.34u
XMN3 n2 m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=0.34u ps=1.88u

.ends serialiser_dff
