* strobe line

* decode inverter
.subckt strobe_line_inv a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode, minimum practical size
XMP1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode, speed does not matter
.ends strobe_line_inv

* decode nand2
.subckt strobe_line_nand2 a b y vdd vss
* static decode, minimum practical size
XMN1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends strobe_line_nand2

* decode nand3
.subckt strobe_line_nand3 a b c y vdd vss
* static decode, minimum practical size
XMN1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 n1 b n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3 n2 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends strobe_line_nand3

* decode nor2
.subckt strobe_line_nor2 a b y vdd vss
* static decode, minimum practical size
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 y b p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends strobe_line_nor2

* decode nor3
.subckt strobe_line_nor3 a b c y vdd vss
* static decode, minimum practical size
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 p2 b p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP3 y c p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends strobe_line_nor3

* decode aoi21
.subckt strobe_line_aoi21 a b c y vdd vss
* static decode, minimum practical size
XMN1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 p1 b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP3 y c p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends strobe_line_aoi21

* decode oai21
.subckt strobe_line_oai21 a b c y vdd vss
* static decode, minimum practical size
XMN1 n1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3 y c n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 y b p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends strobe_line_oai21

* three-bit thermometer, active low
.subckt strobe_line_therm b0 b1 b2 n0 n1 n2 n3 n4 n5 n6 vdd vss
X0 b0 b1 b2 n0 vdd vss strobe_line_nor3
X1 b1 b2 n1 vdd vss strobe_line_nor2
X2 b1 b0 b2 n2 vdd vss strobe_line_aoi21
X3 b2 n3 vdd vss strobe_line_inv
X4 b1 b0 b2 n4 vdd vss strobe_line_oai21
X5 b2 b1 n5 vdd vss strobe_line_nand2
X6 b0 b1 b2 n6 vdd vss strobe_line_nand3
.ends strobe_line_therm

* load, on while ctl is low
.subckt strobe_line_load first second ctl vss
* Split every load over the two stages of its row, because a gate load is larger on a
* falling node than on a rising one and the halves then add the same delay to both clock edges.
XMC1 ctl first ctl vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of one code step
XMC2 ctl second ctl vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of one code step
.ends strobe_line_load

* load segment, on while the column is above c and the row is at least r, or the row is above r
.subckt strobe_line_segment first second col ncol below own vdd vss
* Pick the decision through a mux and drive the load channel from an inverter, so every load
* that is on returns its charge to vss through the same device whatever the code.
XMS1 on col below vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ select, static, minimum size
XMS2 on ncol own vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ select, static, minimum size
XMS3 on ncol below vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ select, static, minimum size
XMS4 on col own vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ select, static, minimum size
XMN1 ctl on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ returns two load channels to vss with little drop
XMP1 ctl on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the off level, static
X1 first second ctl vss strobe_line_load
.ends strobe_line_segment

* column 7 load driver
.subckt strobe_line_rowdrive a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ returns two load channels to vss, matches the segment inverter
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static high only
.ends strobe_line_rowdrive

* delay stage
.subckt strobe_line_stage a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak driver so a small cap gives the step, saving energy
XMP1 y a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ 1.5 times the nmos balances rise and fall
.ends strobe_line_stage

* output driver
.subckt strobe_line_drive a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the clock_buffers input and the wire
XMP1 y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5 times the nmos balances rise and fall
.ends strobe_line_drive

.subckt strobe_line ckin code0 code1 code2 code3 code4 code5 ckout vdd vss

* decode rows and columns
XROW code3 code4 code5 nrow0 nrow1 nrow2 nrow3 nrow4 nrow5 nrow6 vdd vss strobe_line_therm
XCOL code0 code1 code2 ncol0 ncol1 ncol2 ncol3 ncol4 ncol5 ncol6 vdd vss strobe_line_therm
XROWT0 nrow0 row0 vdd vss strobe_line_inv
XROWT1 nrow1 row1 vdd vss strobe_line_inv
XROWT2 nrow2 row2 vdd vss strobe_line_inv
XROWT3 nrow3 row3 vdd vss strobe_line_inv
XROWT4 nrow4 row4 vdd vss strobe_line_inv
XROWT5 nrow5 row5 vdd vss strobe_line_inv
XROWT6 nrow6 row6 vdd vss strobe_line_inv

* input stage
XIN ckin n0 vdd vss strobe_line_stage

* delay chain
XST0 n0 n1 vdd vss strobe_line_stage
XST1 n1 n2 vdd vss strobe_line_stage
XST2 n2 n3 vdd vss strobe_line_stage
XST3 n3 n4 vdd vss strobe_line_stage
XST4 n4 n5 vdd vss strobe_line_stage
XST5 n5 n6 vdd vss strobe_line_stage
XST6 n6 n7 vdd vss strobe_line_stage
XST7 n7 n8 vdd vss strobe_line_stage
XST8 n8 n9 vdd vss strobe_line_stage
XST9 n9 n10 vdd vss strobe_line_stage
XST10 n10 n11 vdd vss strobe_line_stage
XST11 n11 n12 vdd vss strobe_line_stage
XST12 n12 n13 vdd vss strobe_line_stage
XST13 n13 n14 vdd vss strobe_line_stage
XST14 n14 n15 vdd vss strobe_line_stage
XST15 n15 n16 vdd vss strobe_line_stage
XDRV n16 ckout vdd vss strobe_line_drive

* drivers for the column 7 loads
XROWB0 row0 nrowb0 vdd vss strobe_line_rowdrive
XROWB1 row1 nrowb1 vdd vss strobe_line_rowdrive
XROWB2 row2 nrowb2 vdd vss strobe_line_rowdrive
XROWB3 row3 nrowb3 vdd vss strobe_line_rowdrive
XROWB4 row4 nrowb4 vdd vss strobe_line_rowdrive
XROWB5 row5 nrowb5 vdd vss strobe_line_rowdrive
XROWB6 row6 nrowb6 vdd vss strobe_line_rowdrive

* column thermometer, active high
XCOLT0 ncol0 col0 vdd vss strobe_line_inv
XCOLT1 ncol1 col1 vdd vss strobe_line_inv
XCOLT2 ncol2 col2 vdd vss strobe_line_inv
XCOLT3 ncol3 col3 vdd vss strobe_line_inv
XCOLT4 ncol4 col4 vdd vss strobe_line_inv
XCOLT5 ncol5 col5 vdd vss strobe_line_inv
XCOLT6 ncol6 col6 vdd vss strobe_line_inv

* load segments, code k turns on segment k
XSEG0 n1 n2 col0 ncol0 vdd row0 vdd vss strobe_line_segment
XSEG1 n1 n2 col1 ncol1 vdd row0 vdd vss strobe_line_segment
XSEG2 n1 n2 col2 ncol2 vdd row0 vdd vss strobe_line_segment
XSEG3 n1 n2 col3 ncol3 vdd row0 vdd vss strobe_line_segment
XSEG4 n1 n2 col4 ncol4 vdd row0 vdd vss strobe_line_segment
XSEG5 n1 n2 col5 ncol5 vdd row0 vdd vss strobe_line_segment
XSEG6 n1 n2 col6 ncol6 vdd row0 vdd vss strobe_line_segment
XSEG7 n1 n2 nrowb0 vss strobe_line_load
XSEG8 n3 n4 col0 ncol0 row0 row1 vdd vss strobe_line_segment
XSEG9 n3 n4 col1 ncol1 row0 row1 vdd vss strobe_line_segment
XSEG10 n3 n4 col2 ncol2 row0 row1 vdd vss strobe_line_segment
XSEG11 n3 n4 col3 ncol3 row0 row1 vdd vss strobe_line_segment
XSEG12 n3 n4 col4 ncol4 row0 row1 vdd vss strobe_line_segment
XSEG13 n3 n4 col5 ncol5 row0 row1 vdd vss strobe_line_segment
XSEG14 n3 n4 col6 ncol6 row0 row1 vdd vss strobe_line_segment
XSEG15 n3 n4 nrowb1 vss strobe_line_load
XSEG16 n5 n6 col0 ncol0 row1 row2 vdd vss strobe_line_segment
XSEG17 n5 n6 col1 ncol1 row1 row2 vdd vss strobe_line_segment
XSEG18 n5 n6 col2 ncol2 row1 row2 vdd vss strobe_line_segment
XSEG19 n5 n6 col3 ncol3 row1 row2 vdd vss strobe_line_segment
XSEG20 n5 n6 col4 ncol4 row1 row2 vdd vss strobe_line_segment
XSEG21 n5 n6 col5 ncol5 row1 row2 vdd vss strobe_line_segment
XSEG22 n5 n6 col6 ncol6 row1 row2 vdd vss strobe_line_segment
XSEG23 n5 n6 nrowb2 vss strobe_line_load
XSEG24 n7 n8 col0 ncol0 row2 row3 vdd vss strobe_line_segment
XSEG25 n7 n8 col1 ncol1 row2 row3 vdd vss strobe_line_segment
XSEG26 n7 n8 col2 ncol2 row2 row3 vdd vss strobe_line_segment
XSEG27 n7 n8 col3 ncol3 row2 row3 vdd vss strobe_line_segment
XSEG28 n7 n8 col4 ncol4 row2 row3 vdd vss strobe_line_segment
XSEG29 n7 n8 col5 ncol5 row2 row3 vdd vss strobe_line_segment
XSEG30 n7 n8 col6 ncol6 row2 row3 vdd vss strobe_line_segment
XSEG31 n7 n8 nrowb3 vss strobe_line_load
XSEG32 n9 n10 col0 ncol0 row3 row4 vdd vss strobe_line_segment
XSEG33 n9 n10 col1 ncol1 row3 row4 vdd vss strobe_line_segment
XSEG34 n9 n10 col2 ncol2 row3 row4 vdd vss strobe_line_segment
XSEG35 n9 n10 col3 ncol3 row3 row4 vdd vss strobe_line_segment
XSEG36 n9 n10 col4 ncol4 row3 row4 vdd vss strobe_line_segment
XSEG37 n9 n10 col5 ncol5 row3 row4 vdd vss strobe_line_segment
XSEG38 n9 n10 col6 ncol6 row3 row4 vdd vss strobe_line_segment
XSEG39 n9 n10 nrowb4 vss strobe_line_load
XSEG40 n11 n12 col0 ncol0 row4 row5 vdd vss strobe_line_segment
XSEG41 n11 n12 col1 ncol1 row4 row5 vdd vss strobe_line_segment
XSEG42 n11 n12 col2 ncol2 row4 row5 vdd vss strobe_line_segment
XSEG43 n11 n12 col3 ncol3 row4 row5 vdd vss strobe_line_segment
XSEG44 n11 n12 col4 ncol4 row4 row5 vdd vss strobe_line_segment
XSEG45 n11 n12 col5 ncol5 row4 row5 vdd vss strobe_line_segment
XSEG46 n11 n12 col6 ncol6 row4 row5 vdd vss strobe_line_segment
XSEG47 n11 n12 nrowb5 vss strobe_line_load
XSEG48 n13 n14 col0 ncol0 row5 row6 vdd vss strobe_line_segment
XSEG49 n13 n14 col1 ncol1 row5 row6 vdd vss strobe_line_segment
XSEG50 n13 n14 col2 ncol2 row5 row6 vdd vss strobe_line_segment
XSEG51 n13 n14 col3 ncol3 row5 row6 vdd vss strobe_line_segment
XSEG52 n13 n14 col4 ncol4 row5 row6 vdd vss strobe_line_segment
XSEG53 n13 n14 col5 ncol5 row5 row6 vdd vss strobe_line_segment
XSEG54 n13 n14 col6 ncol6 row5 row6 vdd vss strobe_line_segment
XSEG55 n13 n14 nrowb6 vss strobe_line_load
XSEG56 n15 n16 col0 ncol0 row6 vss vdd vss strobe_line_segment
XSEG57 n15 n16 col1 ncol1 row6 vss vdd vss strobe_line_segment
XSEG58 n15 n16 col2 ncol2 row6 vss vdd vss strobe_line_segment
XSEG59 n15 n16 col3 ncol3 row6 vss vdd vss strobe_line_segment
XSEG60 n15 n16 col4 ncol4 row6 vss vdd vss strobe_line_segment
XSEG61 n15 n16 col5 ncol5 row6 vss vdd vss strobe_line_segment
XSEG62 n15 n16 col6 ncol6 row6 vss vdd vss strobe_line_segment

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
