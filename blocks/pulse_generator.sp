* transmit pulse generator
.subckt pulse_generator din width0 width1 up dn vdd vss

* input buffer
* The 2/1 um first inverter keeps the serialiser load near 5 fF. dinp and dinn (4/2 um) drive the
* ramps, the reset gates and the output NANDs.
* dinp is a pass gate and an inverter behind dinb and dinn two inverters, so both are two stages
* behind dinb and carry the same load. With dinn an inverter behind dinp, the negative lobe came
* 70 ps after the positive one at slow. The pass gate's 2/1 um delay matches the 2/1 um inverter.
* There is no glitch filter. The serialiser's narrowest pulse (763 ps) is longer than the on-time,
* and up needs dinp high while dn needs dinn high, so up and dn never overlap.
XMP1 dinb din vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1 dinb din vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPT dint vss dinb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNT dint vdd dinb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 dinp dint vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2 dinp dint vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 dinm dinb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 dinm dinb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 dinn dinm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN4 dinn dinm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCW1 dinp vss cparasitic c=3f
XCW2 dinn vss cparasitic c=3f

* rise ramp
* The rppd (8 um, about 2.1 kohm) into cap_cmim sets the on-time, so it follows the passives.
* The trim caps of 32 and 62 fF add one and two steps of the width code (about 60 ps each at fast,
* 85 ps at typical), so that code 3 reaches about 430 ps at fast while code 0 keeps its on-time.
* The 2 um reset clears the ramp within about 30 ps. It is gated by dinn, which falls as dinp
* rises, so it lets go of the ramp as the charging starts.
* The squaring inverter is 3/1.5 um because a minimum one added about 60 ps of transistor delay.
XRR dinp xr vss rppd w=1u l=8u b=0
XCR0 xr vss cap_cmim w=6.9u l=6.9u
XCR1 xr xr_w0 cap_cmim w=4.6u l=4.6u
XCR2 xr xr_w1 cap_cmim w=6.4u l=6.4u
XMNRW0 xr_w0 width0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNRW1 xr_w1 width1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNRR xr dinn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPRS xr_end xr vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMNRS xr_end xr vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* up output
* The 5/6 um NAND and 16/8 um inverter drive about 100 fF of bridge input with edges near 25 ps.
XMPROa upb dinp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMPROb upb xr_end vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNROa upb dinp up_m vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMNROb up_m xr_end vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMPRO up upb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNRO up upb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* fall ramp
* Same as the rise ramp, charged from dinn and cleared by dinp.
XRF dinn xf vss rppd w=1u l=8u b=0
XCF0 xf vss cap_cmim w=6.9u l=6.9u
XCF1 xf xf_w0 cap_cmim w=4.6u l=4.6u
XCF2 xf xf_w1 cap_cmim w=6.4u l=6.4u
XMNFW0 xf_w0 width0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNFW1 xf_w1 width1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNFR xf dinp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPFS xf_end xf vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMNFS xf_end xf vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* dn output
* Same as the up output.
XMPFOa dnb dinn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMPFOb dnb xf_end vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNFOa dnb dinn dn_m vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMNFOb dn_m xf_end vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMPFO dn dnb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNFO dn dnb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends pulse_generator
