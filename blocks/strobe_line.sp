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

* column bit, inverted while the row is odd
.subckt strobe_line_fold a odd odd_n y vdd vss
XMN1 a_n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode, minimum practical size
XMP1 a_n a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode, minimum practical size
XMN2 y odd_n a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes the bit in even rows
XMP2 y odd a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes the bit in even rows
XMN3 y odd a_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes the inverted bit in odd rows
XMP3 y odd_n a_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes the inverted bit in odd rows
.ends strobe_line_fold

* load segment, on while its row is full or its column is reached in the current row
.subckt strobe_line_cell node full_n col_n line vdd
* Draw the two switches on one diffusion strip with the plate as their shared drain. The plate
* junction then loads the chain half as much while the segment is off.
XMA plate full_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=0.34u ps=1.88u $ holds the plate while the row is full
XMB plate col_n line vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=0.34u ps=1.88u $ joins the plate to the row line, narrow because a wider plate junction made the row carry step larger
XC1 node plate cap_cmim w=1.7u l=1.7u $ 4.3 fF, one code step
.ends strobe_line_cell

* last segment of a row, on while the row is full
.subckt strobe_line_cell_full node full_n vdd side=1.7u
XMA plate full_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same switch as the other segments
XC1 node plate cap_cmim w={side} l={side} $ 4.3 fF at 1.7 um, one code step
.ends strobe_line_cell_full

* segment of the last row, which is never full
.subckt strobe_line_cell_part node col_n line vdd
XMB plate col_n line vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same switch as the other segments
XC1 node plate cap_cmim w=1.7u l=1.7u $ 4.3 fF, one code step
.ends strobe_line_cell_part

* delay stage
.subckt strobe_line_stage a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak driver, so a small plate gives the step
XMP1 y a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ sized for equal rise and fall into the loads
.ends strobe_line_stage

* output driver
.subckt strobe_line_drive a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the clock_buffers input and the wire
XMP1 y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ sized for equal rise and fall
.ends strobe_line_drive

.subckt strobe_line ckin code0 code1 code2 code3 code4 code5 ckout vdd vss

* decode rows, active low
XROW code3 code4 code5 full1 full2 full3 full4 full5 full6 full7 vdd vss strobe_line_therm

* Run the columns backwards in odd rows, so the column lines hold still when a row fills.
* Every column line also reaches the switches of the empty rows, and a row carry that flipped
* all seven at once moved the delay by about one extra step.
XMNO odd_n code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode, minimum practical size
XMPO odd_n code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode, minimum practical size
XF0 code0 code3 odd_n fold0 vdd vss strobe_line_fold
XF1 code1 code3 odd_n fold1 vdd vss strobe_line_fold
XF2 code2 code3 odd_n fold2 vdd vss strobe_line_fold

* decode columns, active low, and active high for the odd rows
XCOL fold0 fold1 fold2 col1 col2 col3 col4 col5 col6 col7 vdd vss strobe_line_therm
XCOLH1 col1 colh1 vdd vss strobe_line_inv
XCOLH2 col2 colh2 vdd vss strobe_line_inv
XCOLH3 col3 colh3 vdd vss strobe_line_inv
XCOLH4 col4 colh4 vdd vss strobe_line_inv
XCOLH5 col5 colh5 vdd vss strobe_line_inv
XCOLH6 col6 colh6 vdd vss strobe_line_inv
XCOLH7 col7 colh7 vdd vss strobe_line_inv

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

* row lines, high while the row is reached
* Drive the line low for a row that is not reached, never leave it floating. A floating line
* collects the channels of the switches that are on and loads the chain in every empty row.
XMNL1 line1 full1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL1 line1 full1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd
XMNL2 line2 full2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL2 line2 full2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd
XMNL3 line3 full3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL3 line3 full3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd
XMNL4 line4 full4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL4 line4 full4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd
XMNL5 line5 full5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL5 line5 full5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd
XMNL6 line6 full6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL6 line6 full6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd
XMNL7 line7 full7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the line low, static
XMPL7 line7 full7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds up to seven plates at vdd

* load segments
* The carries out of rows 1 to 6, where the row's own switches close beside the column switches
* already on, came out about half a step longer than the others at slow. The last segments of
* those rows are 2.5 fF instead of 4.3 fF to even out those steps. Row 0 has no row line, and
* its carry is close to the others.
* Segment (r, c) is code step 8r + c + 1. Even columns load the first node of the row and
* odd columns the second, so every row loads a rising and a falling edge alike.
XSEG0 n1 full1 col1 vdd vdd strobe_line_cell
XSEG1 n2 full1 col2 vdd vdd strobe_line_cell
XSEG2 n1 full1 col3 vdd vdd strobe_line_cell
XSEG3 n2 full1 col4 vdd vdd strobe_line_cell
XSEG4 n1 full1 col5 vdd vdd strobe_line_cell
XSEG5 n2 full1 col6 vdd vdd strobe_line_cell
XSEG6 n1 full1 col7 vdd vdd strobe_line_cell
XSEG7 n2 full1 vdd strobe_line_cell_full
XSEG8 n3 full2 colh7 line1 vdd strobe_line_cell
XSEG9 n4 full2 colh6 line1 vdd strobe_line_cell
XSEG10 n3 full2 colh5 line1 vdd strobe_line_cell
XSEG11 n4 full2 colh4 line1 vdd strobe_line_cell
XSEG12 n3 full2 colh3 line1 vdd strobe_line_cell
XSEG13 n4 full2 colh2 line1 vdd strobe_line_cell
XSEG14 n3 full2 colh1 line1 vdd strobe_line_cell
XSEG15 n4 full2 vdd strobe_line_cell_full side=1.3u
XSEG16 n5 full3 col1 line2 vdd strobe_line_cell
XSEG17 n6 full3 col2 line2 vdd strobe_line_cell
XSEG18 n5 full3 col3 line2 vdd strobe_line_cell
XSEG19 n6 full3 col4 line2 vdd strobe_line_cell
XSEG20 n5 full3 col5 line2 vdd strobe_line_cell
XSEG21 n6 full3 col6 line2 vdd strobe_line_cell
XSEG22 n5 full3 col7 line2 vdd strobe_line_cell
XSEG23 n6 full3 vdd strobe_line_cell_full side=1.3u
XSEG24 n7 full4 colh7 line3 vdd strobe_line_cell
XSEG25 n8 full4 colh6 line3 vdd strobe_line_cell
XSEG26 n7 full4 colh5 line3 vdd strobe_line_cell
XSEG27 n8 full4 colh4 line3 vdd strobe_line_cell
XSEG28 n7 full4 colh3 line3 vdd strobe_line_cell
XSEG29 n8 full4 colh2 line3 vdd strobe_line_cell
XSEG30 n7 full4 colh1 line3 vdd strobe_line_cell
XSEG31 n8 full4 vdd strobe_line_cell_full side=1.3u
XSEG32 n9 full5 col1 line4 vdd strobe_line_cell
XSEG33 n10 full5 col2 line4 vdd strobe_line_cell
XSEG34 n9 full5 col3 line4 vdd strobe_line_cell
XSEG35 n10 full5 col4 line4 vdd strobe_line_cell
XSEG36 n9 full5 col5 line4 vdd strobe_line_cell
XSEG37 n10 full5 col6 line4 vdd strobe_line_cell
XSEG38 n9 full5 col7 line4 vdd strobe_line_cell
XSEG39 n10 full5 vdd strobe_line_cell_full side=1.3u
XSEG40 n11 full6 colh7 line5 vdd strobe_line_cell
XSEG41 n12 full6 colh6 line5 vdd strobe_line_cell
XSEG42 n11 full6 colh5 line5 vdd strobe_line_cell
XSEG43 n12 full6 colh4 line5 vdd strobe_line_cell
XSEG44 n11 full6 colh3 line5 vdd strobe_line_cell
XSEG45 n12 full6 colh2 line5 vdd strobe_line_cell
XSEG46 n11 full6 colh1 line5 vdd strobe_line_cell
XSEG47 n12 full6 vdd strobe_line_cell_full side=1.3u
XSEG48 n13 full7 col1 line6 vdd strobe_line_cell
XSEG49 n14 full7 col2 line6 vdd strobe_line_cell
XSEG50 n13 full7 col3 line6 vdd strobe_line_cell
XSEG51 n14 full7 col4 line6 vdd strobe_line_cell
XSEG52 n13 full7 col5 line6 vdd strobe_line_cell
XSEG53 n14 full7 col6 line6 vdd strobe_line_cell
XSEG54 n13 full7 col7 line6 vdd strobe_line_cell
XSEG55 n14 full7 vdd strobe_line_cell_full side=1.3u
XSEG56 n15 colh7 line7 vdd strobe_line_cell_part
XSEG57 n16 colh6 line7 vdd strobe_line_cell_part
XSEG58 n15 colh5 line7 vdd strobe_line_cell_part
XSEG59 n16 colh4 line7 vdd strobe_line_cell_part
XSEG60 n15 colh3 line7 vdd strobe_line_cell_part
XSEG61 n16 colh2 line7 vdd strobe_line_cell_part
XSEG62 n15 colh1 line7 vdd strobe_line_cell_part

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
