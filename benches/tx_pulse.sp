* transmit pulse through the channel into the receive front end, code 7 at the corner's width code
.include $ROOT/blocks/pulse_generator.sp
.include $ROOT/blocks/hbridge.sp
.include $ROOT/blocks/termination.sp
.include $ROOT/blocks/strongarm.sp
.include $ROOT/blocks/nrz_latch.sp
.include $ROOT/blocks/rx_frontend.sp
.include $ROOT/channel/coupled_coils.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* width code of the corner
* Each corner needs its own code to keep the on-time within 330 to 420 ps (bench pulse_ontime), and
* the corner is recognised by its transmit supply, as in the front-end bench.
.param width={vdd < 1.17 ? 0 : vdd > 1.23 ? 3 : 1}

* supplies
* The pulse generator and the bridge have their own supplies so that each block's energy can be read.
* The stimulus buffer has its own supply too.
Vpulse vdd_pulse 0 {vdd}
Vbridge vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vss vss 0 0
Vdr vdd_rx 0 {vdd_rx}
Vsr vss_rx 0 0

* width code lines
Vw0 width0 0 {(width == 1 || width == 3) ? vdd : 0}
Vw1 width1 0 {width >= 2 ? vdd : 0}

* one rising and one falling edge, 3 ns apart
Vdata src 0 PULSE(0 {vdd} 1n 60p 60p 3n 100n)
XB din src vdd_buf vss sg13g2_buf_2

* transmitter at strength code 7
XP din width0 width1 up dn vdd_pulse vss pulse_generator
XH up dn vdd vdd vdd coilp coiln vdd vss hbridge
Vcoil coilp coilp_sense 0

* channel with the unused coils tied off
XK coilp_sense coiln rxp rxn agp agn agp agn ckp ckn ckrp ckrn vss vss_rx coupled_coils
RAG agp vss 50
RAN agn vss 50
RCP ckp vss 50
RCN ckn vss 50
RRP ckrp vss_rx 50
RRN ckrn vss_rx 50

* receive front end as the load, clocks held low, threshold and trims at code 0
Xfe rxp rxn vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend

* deserialiser input and its wire (about 50 um)
XCN nrz vss_rx cparasitic c=17.5f

.control
set num_threads=1
tran 1p 7n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rxp) v(rxn) v(din) v(up) v(dn) i(Vcoil) i(Vpulse) i(Vbridge) v(width0) v(width1)
echo stimulus_done = 1
.endc
.end
