* strobe line

* load segment, on while its enable is high
.subckt strobe_line_segment node on vss side=1.7u
XMS plate on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ narrow, so its plate junction adds little load while off
XC1 node plate cap_cmim w={side} l={side} $ 4.3 fF at 1.7 um, one code step
.ends strobe_line_segment

* delay stage
.subckt strobe_line_stage a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak driver, so a small plate gives the step
XMP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos, so rise and fall grow alike with code at slow
.ends strobe_line_stage

* output driver
.subckt strobe_line_drive a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the clock_buffers input and the wire
XMP1 y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ wider than the stages ratio, which evens the rise and fall delay through the line
.ends strobe_line_drive

.subckt strobe_line ckin
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32
+ on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ ckout vdd vss

* delay chain
XIN ckin n0 vdd vss strobe_line_stage
XST1 n0 n1 vdd vss strobe_line_stage
XST2 n1 n2 vdd vss strobe_line_stage
XST3 n2 n3 vdd vss strobe_line_stage
XST4 n3 n4 vdd vss strobe_line_stage
XST5 n4 n5 vdd vss strobe_line_stage
XST6 n5 n6 vdd vss strobe_line_stage
XST7 n6 n7 vdd vss strobe_line_stage
XST8 n7 n8 vdd vss strobe_line_stage
XST9 n8 n9 vdd vss strobe_line_stage
XST10 n9 n10 vdd vss strobe_line_stage
XST11 n10 n11 vdd vss strobe_line_stage
XST12 n11 n12 vdd vss strobe_line_stage
XST13 n12 n13 vdd vss strobe_line_stage
XST14 n13 n14 vdd vss strobe_line_stage
XST15 n14 n15 vdd vss strobe_line_stage
XST16 n15 n16 vdd vss strobe_line_stage
XDRV n16 ckout vdd vss strobe_line_drive

* load segments
* Segment k is the step from code k - 1 to k. Each node pair takes eight segments in turn, so every
* step loads one rising and one falling edge alike over the pair. The first three segments on the
* odd node of each pair gave steps of 47, 44 and 42 ps at slow against a mean of 39 ps, so their
* plates are cut to 3.7, 4.0 and 4.2 fF.
XSEG1 n1 on1 vss strobe_line_segment side=1.58u
XSEG2 n2 on2 vss strobe_line_segment
XSEG3 n1 on3 vss strobe_line_segment side=1.63u
XSEG4 n2 on4 vss strobe_line_segment
XSEG5 n1 on5 vss strobe_line_segment side=1.67u
XSEG6 n2 on6 vss strobe_line_segment
XSEG7 n1 on7 vss strobe_line_segment
XSEG8 n2 on8 vss strobe_line_segment
XSEG9 n3 on9 vss strobe_line_segment side=1.58u
XSEG10 n4 on10 vss strobe_line_segment
XSEG11 n3 on11 vss strobe_line_segment side=1.63u
XSEG12 n4 on12 vss strobe_line_segment
XSEG13 n3 on13 vss strobe_line_segment side=1.67u
XSEG14 n4 on14 vss strobe_line_segment
XSEG15 n3 on15 vss strobe_line_segment
XSEG16 n4 on16 vss strobe_line_segment
XSEG17 n5 on17 vss strobe_line_segment side=1.58u
XSEG18 n6 on18 vss strobe_line_segment
XSEG19 n5 on19 vss strobe_line_segment side=1.63u
XSEG20 n6 on20 vss strobe_line_segment
XSEG21 n5 on21 vss strobe_line_segment side=1.67u
XSEG22 n6 on22 vss strobe_line_segment
XSEG23 n5 on23 vss strobe_line_segment
XSEG24 n6 on24 vss strobe_line_segment
XSEG25 n7 on25 vss strobe_line_segment side=1.58u
XSEG26 n8 on26 vss strobe_line_segment
XSEG27 n7 on27 vss strobe_line_segment side=1.63u
XSEG28 n8 on28 vss strobe_line_segment
XSEG29 n7 on29 vss strobe_line_segment side=1.67u
XSEG30 n8 on30 vss strobe_line_segment
XSEG31 n7 on31 vss strobe_line_segment
XSEG32 n8 on32 vss strobe_line_segment
XSEG33 n9 on33 vss strobe_line_segment side=1.58u
XSEG34 n10 on34 vss strobe_line_segment
XSEG35 n9 on35 vss strobe_line_segment side=1.63u
XSEG36 n10 on36 vss strobe_line_segment
XSEG37 n9 on37 vss strobe_line_segment side=1.67u
XSEG38 n10 on38 vss strobe_line_segment
XSEG39 n9 on39 vss strobe_line_segment
XSEG40 n10 on40 vss strobe_line_segment
XSEG41 n11 on41 vss strobe_line_segment side=1.58u
XSEG42 n12 on42 vss strobe_line_segment
XSEG43 n11 on43 vss strobe_line_segment side=1.63u
XSEG44 n12 on44 vss strobe_line_segment
XSEG45 n11 on45 vss strobe_line_segment side=1.67u
XSEG46 n12 on46 vss strobe_line_segment
XSEG47 n11 on47 vss strobe_line_segment
XSEG48 n12 on48 vss strobe_line_segment
XSEG49 n13 on49 vss strobe_line_segment side=1.58u
XSEG50 n14 on50 vss strobe_line_segment
XSEG51 n13 on51 vss strobe_line_segment side=1.63u
XSEG52 n14 on52 vss strobe_line_segment
XSEG53 n13 on53 vss strobe_line_segment side=1.67u
XSEG54 n14 on54 vss strobe_line_segment
XSEG55 n13 on55 vss strobe_line_segment
XSEG56 n14 on56 vss strobe_line_segment
XSEG57 n15 on57 vss strobe_line_segment side=1.58u
XSEG58 n16 on58 vss strobe_line_segment
XSEG59 n15 on59 vss strobe_line_segment side=1.63u
XSEG60 n16 on60 vss strobe_line_segment
XSEG61 n15 on61 vss strobe_line_segment side=1.67u
XSEG62 n16 on62 vss strobe_line_segment
XSEG63 n15 on63 vss strobe_line_segment

* wire loads
XCW0 n0 vss cparasitic c=2f $ 12 um between stages and segments
XCW1 n1 vss cparasitic c=2f $ 12 um between stages and segments
XCW2 n2 vss cparasitic c=2f $ 12 um between stages and segments
XCW3 n3 vss cparasitic c=2f $ 12 um between stages and segments
XCW4 n4 vss cparasitic c=2f $ 12 um between stages and segments
XCW5 n5 vss cparasitic c=2f $ 12 um between stages and segments
XCW6 n6 vss cparasitic c=2f $ 12 um between stages and segments
XCW7 n7 vss cparasitic c=2f $ 12 um between stages and segments
XCW8 n8 vss cparasitic c=2f $ 12 um between stages and segments
XCW9 n9 vss cparasitic c=2f $ 12 um between stages and segments
XCW10 n10 vss cparasitic c=2f $ 12 um between stages and segments
XCW11 n11 vss cparasitic c=2f $ 12 um between stages and segments
XCW12 n12 vss cparasitic c=2f $ 12 um between stages and segments
XCW13 n13 vss cparasitic c=2f $ 12 um between stages and segments
XCW14 n14 vss cparasitic c=2f $ 12 um between stages and segments
XCW15 n15 vss cparasitic c=2f $ 12 um between stages and segments
XCW16 n16 vss cparasitic c=2f $ 12 um between stages and segments
XCWO ckout vss cparasitic c=6f $ 40 um to clock_buffers

.ends strobe_line
