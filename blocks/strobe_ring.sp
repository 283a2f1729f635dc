* strobe ring

* Ring of strobe_line delay stages, so its period follows the receive clock path over process, supply
* and temperature. Every node carries two of the line's load segments, switched on, which is the line's
* mean load per node at code 32 (32 of its 63 segments over its 16 loaded nodes), so device and plate
* share the delay as they do near the middle of the range. Segments that are off are left out, because their
* plates float at DC and add only the switch's junction through the plate.
.subckt strobe_ring enable ring vdd vss

* loop gate
XMNA1 n0 enable mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the stage nmos, since two are in series
XMNA2 mid n22 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the stage nmos, since two are in series
XMPA1 n0 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as the stage pmos, holds every node still while enable is low
XMPA2 n0 n22 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as the stage pmos

* delay stages
* Twenty-two stages and the gate give a period of about 2.8 ns at fast, clear of the 2.5 ns at which the
* logic's flow times the ring clock. Twenty gave 2.56 ns.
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
XST17 n16 n17 vdd vss strobe_line_stage
XST18 n17 n18 vdd vss strobe_line_stage
XST19 n18 n19 vdd vss strobe_line_stage
XST20 n19 n20 vdd vss strobe_line_stage
XST21 n20 n21 vdd vss strobe_line_stage
XST22 n21 n22 vdd vss strobe_line_stage

* load segments
XSEG0A n0 vdd vss strobe_line_segment
XSEG0B n0 vdd vss strobe_line_segment
XSEG1A n1 vdd vss strobe_line_segment
XSEG1B n1 vdd vss strobe_line_segment
XSEG2A n2 vdd vss strobe_line_segment
XSEG2B n2 vdd vss strobe_line_segment
XSEG3A n3 vdd vss strobe_line_segment
XSEG3B n3 vdd vss strobe_line_segment
XSEG4A n4 vdd vss strobe_line_segment
XSEG4B n4 vdd vss strobe_line_segment
XSEG5A n5 vdd vss strobe_line_segment
XSEG5B n5 vdd vss strobe_line_segment
XSEG6A n6 vdd vss strobe_line_segment
XSEG6B n6 vdd vss strobe_line_segment
XSEG7A n7 vdd vss strobe_line_segment
XSEG7B n7 vdd vss strobe_line_segment
XSEG8A n8 vdd vss strobe_line_segment
XSEG8B n8 vdd vss strobe_line_segment
XSEG9A n9 vdd vss strobe_line_segment
XSEG9B n9 vdd vss strobe_line_segment
XSEG10A n10 vdd vss strobe_line_segment
XSEG10B n10 vdd vss strobe_line_segment
XSEG11A n11 vdd vss strobe_line_segment
XSEG11B n11 vdd vss strobe_line_segment
XSEG12A n12 vdd vss strobe_line_segment
XSEG12B n12 vdd vss strobe_line_segment
XSEG13A n13 vdd vss strobe_line_segment
XSEG13B n13 vdd vss strobe_line_segment
XSEG14A n14 vdd vss strobe_line_segment
XSEG14B n14 vdd vss strobe_line_segment
XSEG15A n15 vdd vss strobe_line_segment
XSEG15B n15 vdd vss strobe_line_segment
XSEG16A n16 vdd vss strobe_line_segment
XSEG16B n16 vdd vss strobe_line_segment
XSEG17A n17 vdd vss strobe_line_segment
XSEG17B n17 vdd vss strobe_line_segment
XSEG18A n18 vdd vss strobe_line_segment
XSEG18B n18 vdd vss strobe_line_segment
XSEG19A n19 vdd vss strobe_line_segment
XSEG19B n19 vdd vss strobe_line_segment
XSEG20A n20 vdd vss strobe_line_segment
XSEG20B n20 vdd vss strobe_line_segment
XSEG21A n21 vdd vss strobe_line_segment
XSEG21B n21 vdd vss strobe_line_segment
XSEG22A n22 vdd vss strobe_line_segment
XSEG22B n22 vdd vss strobe_line_segment

* output buffer
* Tap n21, which is low while enable is low, so ring idles low and its first edge rises.
XMNO1 tap n21 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a stage's input load on the tapped node
XMPO1 tap n21 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos, as in a stage
XMNO2 ring tap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives 100 um of wire and a flip-flop clock, 84 ps edges (10 to 90%) at typical
XMPO2 ring tap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos for balanced edges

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
XCW17 n17 vss cparasitic c=2f $ 12 um between stages and segments
XCW18 n18 vss cparasitic c=2f $ 12 um between stages and segments
XCW19 n19 vss cparasitic c=2f $ 12 um between stages and segments
XCW20 n20 vss cparasitic c=2f $ 12 um between stages and segments
XCW21 n21 vss cparasitic c=2f $ 12 um between stages and segments
XCW22 n22 vss cparasitic c=2f $ 12 um between stages and segments
XCWO ring vss cparasitic c=15f $ 100 um to the logic's ring input

.ends strobe_ring
