* deserialiser

* inverter
.subckt deserialiser_inv a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic at 312.5 MHz, minimum practical size
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balanced against the nmos
.ends deserialiser_inv

* nand2
.subckt deserialiser_nand2 a b y vdd vss
* logic, minimum practical size, nmos stack doubled
XMN1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends deserialiser_nand2

* nand3
.subckt deserialiser_nand3 a b c y vdd vss
* logic, minimum practical size, nmos stack tripled
XMN1 y a n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMN2 n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMN3 n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends deserialiser_nand3

* nor3
.subckt deserialiser_nor3 a b c y vdd vss
* static select decode, speed does not matter
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 p2 b p1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 y c p2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends deserialiser_nor3

* aoi22
.subckt deserialiser_aoi22 a1 a2 b1 b2 y vdd vss
* calibration path, minimum practical size
XMN1 y a1 n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 n1 a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN3 y b1 n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN4 n2 b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP1 p1 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 p1 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP3 y b1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 y b2 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends deserialiser_aoi22

* rising-edge flip-flop
.subckt deserialiser_dff d ck q vdd vss
* local clocks
XMNC1 ck_n ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ local clock inverter, light load on the phase wire
XMPC1 ck_n ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balanced against the nmos
XMNC2 ck_p ck_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ local clock inverter
XMPC2 ck_p ck_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balanced against the nmos
* master, transparent while ck is low
XMNM1 m1 ck_n d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input pass
XMPM1 m1 ck_p d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input pass
XMNM2 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ master storage
XMPM2 m2 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ master storage
XMNMKa MKn m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ master keeper, closes while ck is high
XMNMKb m1 ck_p MKn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPMKa MKp m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPMKb m1 ck_n MKp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slave, transparent while ck is high
XMNS1 s1 ck_p m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slave pass
XMPS1 s1 ck_n m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slave pass
XMNS2 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slave storage
XMPS2 s2 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slave storage
XMNSKa SKn s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slave keeper, closes while ck is low
XMNSKb s1 ck_n SKn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPSKa SKp s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPSKb s1 ck_p SKp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output
XMNQ q s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ output, drives the next rank or the port
XMPQ q s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced against the nmos
.ends deserialiser_dff

.subckt deserialiser nrz dec0 dec1 dec2 dec3 sel0 sel1 sel2 ck0 ck90 ck180 ck270 q0 q1 q2 q3 ck_nibble vdd vss

* decode calibration select
XIS0 sel0 sel0_n vdd vss deserialiser_inv
XIS1 sel1 sel1_n vdd vss deserialiser_inv
XIS2 sel2 sel2_n vdd vss deserialiser_inv
XEN0 sel2_n sel1 sel0 en0 vdd vss deserialiser_nor3
XEN1 sel2_n sel1 sel0_n en1 vdd vss deserialiser_nor3
XEN2 sel2_n sel1_n sel0 en2 vdd vss deserialiser_nor3
XEN3 sel2_n sel1_n sel0_n en3 vdd vss deserialiser_nor3

* select the sampled signal
XMD01 en0 dec0 en1 dec1 pick01 vdd vss deserialiser_aoi22
XMD23 en2 dec2 en3 dec3 pick23 vdd vss deserialiser_aoi22
XMN sel2_n nrz pickn vdd vss deserialiser_nand2
XMO pick01 pick23 pickn data vdd vss deserialiser_nand3

* sample on the four phases
XS0 data ck0 r0 vdd vss deserialiser_dff
XS1 data ck90 r1 vdd vss deserialiser_dff
XS2 data ck180 r2 vdd vss deserialiser_dff
XS3 data ck270 r3 vdd vss deserialiser_dff

* Move the first two bits to ck180 before the nibble is taken on ck0, because ck0 also
* reloads r0 at that edge and the output rank would otherwise race it.
XH0 r0 ck180 h0 vdd vss deserialiser_dff
XH1 r1 ck180 h1 vdd vss deserialiser_dff

* take the nibble on ck0
XQ0 h0 ck0 q0 vdd vss deserialiser_dff
XQ1 h1 ck0 q1 vdd vss deserialiser_dff
XQ2 r2 ck0 q2 vdd vss deserialiser_dff
XQ3 r3 ck0 q3 vdd vss deserialiser_dff

* nibble clock, rising half a nibble after q0 to q3 change
XMNN1 ckn_n ck180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the ck180 wire
XMPN1 ckn_n ck180 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ balanced against the nmos
XMNN2 ck_nibble ckn_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 4:8 stage clock wire
XMPN2 ck_nibble ckn_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balanced against the nmos

* wire loads
XCW1 data vss cparasitic c=6f $ 40 um to the four samplers
XCW2 ck_nibble vss cparasitic c=15f $ 100 um to the 4:8 stage
XCW3 q0 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW4 q1 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW5 q2 vss cparasitic c=8f $ 50 um to the 4:8 stage
XCW6 q3 vss cparasitic c=8f $ 50 um to the 4:8 stage

.ends deserialiser
