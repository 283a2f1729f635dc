* forwarded-clock pulse generator
* The data pulse generator's edge detector at the clock's sizes, with a fixed on-time near 115 ps at
* typical and no width code.
.subckt clock_pulse_generator din up dn vdd vss

* input buffer
* 6/3 and 16/8 um sharpen the edges at the wide output NANDs. The pass gate is 5/2.5 um, which puts
* up and dn within a few ps of each other at slow. The clock source is a kit buffer and takes the load.
XMP1 dinb din vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN1 dinb din vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPT dint vss dinb vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNT dint vdd dinb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMP2 dinp dint vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMN2 dinp dint vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP3 dinm dinb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN3 dinm dinb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMP4 dinn dinm vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMN4 dinn dinm vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCW1 dinp vss cparasitic c=3f
XCW2 dinn vss cparasitic c=3f

* rise ramp
* The 4 um rppd and 3 um cap give about 115 ps at typical. Most of it is gate delay, which is why it
* grows to about 135 ps at slow.
XRR dinp xr vss rppd w=1u l=4u b=0
XCR0 xr vss cap_cmim w=3u l=3u
XMNRR xr dinn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clears the ramp within about 30 ps
XMPRS xr_end xr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives the wide NAND
XMNRS xr_end xr vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* up output
* A 6 um NAND stack had left the slow clock pulse at 0.86 V with the bridge half on.
XMPROa upb dinp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMPROb upb xr_end vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNROa upb dinp up_m vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMNROb up_m xr_end vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMPRO up upb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XMNRO up upb vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* fall ramp
XRF dinn xf vss rppd w=1u l=4u b=0
XCF0 xf vss cap_cmim w=3u l=3u
XMNFR xf dinp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPFS xf_end xf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNFS xf_end xf vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* dn output
XMPFOa dnb dinn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMPFOb dnb xf_end vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNFOa dnb dinn dn_m vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMNFOb dn_m xf_end vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMPFO dn dnb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XMNFO dn dnb vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

.ends clock_pulse_generator
