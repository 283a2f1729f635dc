* transmit pulse through the channel at code 7 and the default width
.include $ROOT/blocks/pulse_generator.sp
.include $ROOT/blocks/hbridge.sp
.include $ROOT/blocks/termination.sp
.include $ROOT/channel/coupled_coils.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
* The stimulus buffer has its own supply so that Vdd carries only the two blocks.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vss vss 0 0
Vdr vdd_rx 0 {vdd_rx}
Vsr vss_rx 0 0

* one rising and one falling edge, 3 ns apart
Vdata src 0 PULSE(0 {vdd} 1n 60p 60p 3n 100n)
XB din src vdd_buf vss sg13g2_buf_2

* transmitter at width code 1 and strength code 7
XP din vdd vss up dn vdd vss pulse_generator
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

* receive load with four comparator inputs
XT rxp rxn vdd_rx vss_rx termination
CLP rxp vss_rx 20f
CLN rxn vss_rx 20f

.control
set num_threads=1
tran 1p 7n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rxp) v(rxn) i(Vcoil) i(Vdd) v(up) v(dn) v(din)
echo stimulus_done = 1
.endc
.end
