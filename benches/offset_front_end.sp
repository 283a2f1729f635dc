* offset benches: one front end on the coil model, with running clocks

.include $ROOT/channel/coupled_coils.sp
.include $ROOT/benches/package.sp
.include $ROOT/blocks/rx_frontend.sp

* die supplies through their packages
vtx board_vdd 0 {vdd}
Xpackage_tx board_vdd 0 vdd vss die_package
Xdecoupling_tx vdd vss decoupling
vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* coils, the transmit side of each terminated as an idle bridge
Xch txp txn rx_p rx_n ag1p ag1n ag2p ag2n cktp cktn ckrp ckrn vss vss_rx coupled_coils
rtxp txp vss 50
rtxn txn vss 50
rag1p ag1p vss 50
rag1n ag1n vss 50
rag2p ag2p vss 50
rag2n ag2n vss 50
rcktp cktp vss 50
rcktn cktn vss 50
rckrp ckrp vss_rx 50
rckrn ckrn vss_rx 50

* test input, a current across the receive coil's terminals
* The coil shorts rx_p to rx_n at DC through its metal, so the input is about 11 ohm times
* the current and moves with the coil's temperature. The search reads the actual
* v(rx_p) - v(rx_n) at each clock edge and takes no level from these sources. The even
* sources hold their level from 0.45 ns before each ck_even edge to 0.25 ns after it, and the
* odd ones for the next 0.8 ns, so each phase sees a level of its own, settled through its
* aperture.
iinput_even_p vss_rx rx_p pulse(0 0 1 100p 100p 700p 2)
iinput_even_n rx_n vss_rx pulse(0 0 1 100p 100p 700p 2)
iinput_odd_p vss_rx rx_p pulse(0 0 1 100p 100p 700p 2)
iinput_odd_n rx_n vss_rx pulse(0 0 1 100p 100p 700p 2)

* trim gates, one source a bit
* Each is set by alter while the run stands still between decisions, and moves to its new
* level over a 50 ps edge.
vt00 t0_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt01 t0_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt02 t0_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt03 t0_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt04 t0_4 vss_rx pulse(0 0 1 50p 50p 1 2)
vt10 t1_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt11 t1_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt12 t1_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt13 t1_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt14 t1_4 vss_rx pulse(0 0 1 50p 50p 1 2)
vt20 t2_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt21 t2_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt22 t2_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt23 t2_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt24 t2_4 vss_rx pulse(0 0 1 50p 50p 1 2)
vt30 t3_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt31 t3_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt32 t3_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt33 t3_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt34 t3_4 vss_rx pulse(0 0 1 50p 50p 1 2)

* comparator clocks from the clock buffers
* The clock runs through the whole search, so every comparator decides once a period with the
* other phase's precharge kicking into its aperture, as during calibration in the lane.
vclock clock_board 0 pulse(0 {vdd_rx} 50p 40p 40p 760p 1.6n)
rclock clock_board clock_bond 50
Xclock_pad clock_bond clock_pad vss_rx signal_pad
xclock ck clock_pad vdd_rx vss_rx sg13g2_buf_4
xbuffers ck ck_even ck_odd ck0 ck90 ck180 ck270 vdd_rx vss_rx clock_buffers

* front end at threshold code 0
Xfe rx_p rx_n ck_even ck_odd
+ t0_0 t0_1 t0_2 t0_3 t0_4
+ t1_0 t1_1 t1_2 t1_3 t1_4
+ t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend

* next stages, the deserialiser and the calibration mux
XCWZ nrz vss_rx cparasitic c=7.5f
* The set/reset latch has no reset; it starts low rather than balanced halfway.
.nodeset v(nrz)=0
XCW11 dec0 vss_rx cparasitic c=5f
XCW12 dec1 vss_rx cparasitic c=5f
XCW13 dec2 vss_rx cparasitic c=5f
XCW14 dec3 vss_rx cparasitic c=5f

* decisions and inputs read by the search
.save v(vdd_rx) v(vss_rx) v(rx_p) v(rx_n) v(ck_even) v(ck_odd) v(dec0) v(dec1) v(dec2) v(dec3)

* Go straight to gmin stepping at the operating point. Plain Newton never converges from
* the precharged start and spent 100 iterations before the stepping began.
.option noopiter

* Trapezoidal integration took a third of the CPU time of gear on this deck.
.options method=trap trtol=20
