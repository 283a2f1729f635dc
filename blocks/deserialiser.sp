* deserialiser

* static select inverter
.subckt deserialiser_inv a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum practical size
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balanced against the nmos
.ends deserialiser_inv

* two-way select, a while s is low
.subckt deserialiser_mux2 a b s s_n y vdd vss
XMNA y s_n a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate, sees only the next gate and two junctions
XMPA y s a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pass gate, balanced against the nmos
XMNB y s b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XMPB y s_n b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pass gate
.ends deserialiser_mux2

* local sampling phase
* Delay each phase by four inverters, 145 to 165 ps at typical. That is the data's own delay
* through the select and the sampler driver (about 110 ps at typical) plus about 45 ps, which
* centres each sampling edge in its bit, because a sampler needs its data about 150 ps before its
* edge at slow and none after it.
.subckt deserialiser_phase a y vdd vss
* input stage
XMNA b a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase wire
XMPA b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced against the nmos
* delay stages
XMNB c b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, minimum practical size
XMPB c b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balanced against the nmos
XMNC d c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, fanout of four to the driver
XMPC d c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balanced against the nmos
* phase driver
XMND y d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives eight flip-flop clock inputs and 30 um of wire
XMPD y d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balanced against the nmos
.ends deserialiser_phase

* clocked-inverter flip-flop, q = d on the rising edge of ck
* ck_n is the opposite sampling phase, never an inverter of ck, so the flip-flop loads
* no clock of its own. The pair stays race-free while both phases are high or both low,
* because each stage can then only pull its output one way. m and q are held dynamically
* while their stage is closed, which is at most 1.6 ns.
.subckt deserialiser_dff d ck ck_n q vdd vss
* master, transparent while ck is low
XMP1 p1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.085p pd=1.68u ps=0.34u $ minimum practical size, the stack settles 1 fF in about 50 ps
XMP2 m ck p1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=0.34u ps=1.68u $ clocked device next to the output against charge sharing
XMN2 m ck_n n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.051p pd=1.28u ps=0.34u $ clocked device next to the output
XMN1 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.34u ps=1.28u $ minimum practical size
* slave, transparent while ck is high
XMP3 p2 m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.085p pd=1.68u ps=0.34u $ minimum practical size
XMP4 q ck_n p2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=0.34u ps=1.68u $ clocked device next to the output
XMN4 q ck n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.051p pd=1.28u ps=0.34u $ clocked device next to the output
XMN3 n2 m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.34u ps=1.28u $ minimum practical size
.ends deserialiser_dff

* output flip-flop with a static inverting driver
.subckt deserialiser_dff_out d ck ck_n q_n vdd vss
XFF d ck ck_n s vdd vss deserialiser_dff
XMNQ q_n s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the port and 50 um of wire
XMPQ q_n s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced against the nmos
.ends deserialiser_dff_out

.subckt deserialiser nrz dec0 dec1 dec2 dec3 sel0 sel1 sel2 ck0 ck90 ck180 ck270 q0 q1 q2 q3 ck_nibble vdd vss

* calibration select
* sel2 low passes nrz through a single pass gate, so the data path has no logic stage
* of its own. sel2 high passes the held decision of comparator sel1:sel0.
XIS0 sel0 sel0_n vdd vss deserialiser_inv
XIS1 sel1 sel1_n vdd vss deserialiser_inv
XIS2 sel2 sel2_n vdd vss deserialiser_inv
XM01 dec0 dec1 sel0 sel0_n pick01 vdd vss deserialiser_mux2
XM23 dec2 dec3 sel0 sel0_n pick23 vdd vss deserialiser_mux2
XMD pick01 pick23 sel1 sel1_n pickd vdd vss deserialiser_mux2
XMS nrz pickd sel2 sel2_n picked vdd vss deserialiser_mux2

* sampler input, inverted
XMNI data_n picked vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four sampler inputs and 40 um of wire
XMPI data_n picked vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced against the nmos

* local phases
* Delay each port phase for its own local phase, never invert the opposite one, so ck still rises
* before ck_n falls. The reverse order closes the masters early and adds about 30 ps to the
* setup at slow.
XP0 ck0 ck0_local vdd vss deserialiser_phase
XP90 ck90 ck90_local vdd vss deserialiser_phase
XP180 ck180 ck180_local vdd vss deserialiser_phase
XP270 ck270 ck270_local vdd vss deserialiser_phase

* sample on the four phases
XS0 data_n ck0_local ck180_local r0 vdd vss deserialiser_dff
XS1 data_n ck90_local ck270_local r1 vdd vss deserialiser_dff
XS2 data_n ck180_local ck0_local r2 vdd vss deserialiser_dff
XS3 data_n ck270_local ck90_local r3 vdd vss deserialiser_dff

* Move the first two bits to ck180 before the nibble is taken on ck0, because ck0 also
* reloads r0 at that edge and the output rank would otherwise race it.
XH0 r0 ck180_local ck0_local h0 vdd vss deserialiser_dff
XH1 r1 ck180_local ck0_local h1 vdd vss deserialiser_dff

* take the nibble on ck0, inverting the sampled data back
XQ0 h0 ck0_local ck180_local q0 vdd vss deserialiser_dff_out
XQ1 h1 ck0_local ck180_local q1 vdd vss deserialiser_dff_out
XQ2 r2 ck0_local ck180_local q2 vdd vss deserialiser_dff_out
XQ3 r3 ck0_local ck180_local q3 vdd vss deserialiser_dff_out

* nibble clock, rising half a nibble after q0 to q3 change
XMNN1 ckn_n ck180_local vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the local ck180
XMPN1 ckn_n ck180_local vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ balanced against the nmos
XMNN2 ck_nibble ckn_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 4:8 stage clock wire
XMPN2 ck_nibble ckn_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balanced against the nmos

* wire loads
XCW1 data_n vss cparasitic c=6f $ 40 um to the four samplers
XCW2 ck_nibble vss cparasitic c=15f $ 100 um to the 4:8 stage
XCW3 q0 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW4 q1 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW5 q2 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW6 q3 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW7 picked vss cparasitic c=1f $ 5 um from the select to the sampler driver
XCW8 ck0_local vss cparasitic c=5f $ 30 um across the flip-flops
XCW9 ck90_local vss cparasitic c=5f $ 30 um across the flip-flops
XCW10 ck180_local vss cparasitic c=5f $ 30 um across the flip-flops
XCW11 ck270_local vss cparasitic c=5f $ 30 um across the flip-flops

.ends deserialiser
