* transmit pulse through the channel into the receive front end, code 7 at the corner's width code
.include $ROOT/benches/package.sp
.include $ROOT/blocks/pulse_generator.sp
.include $ROOT/blocks/hbridge.sp
.include $ROOT/blocks/termination.sp
.include $ROOT/blocks/rx_frontend.sp
.include $ROOT/channel/coupled_coils.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* width code of the corner
* The bench runs the width code that the model bench picks at each corner (2, 1 and 3 at typical, slow
* and fast), and the corner is recognised by its transmit supply, as in the front-end bench.
.param width={vdd < 1.17 ? 1 : vdd > 1.23 ? 3 : 2}

* transmitting die supply
Vtx board_vdd 0 {vdd}
Xpackage board_vdd 0 vdd vss die_package
Xdecoupling vdd vss decoupling

* receiving die supply
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* block supply senses
* The pulse generator and the bridge are fed through their own sense sources so that each block's energy can be read.
Vpulse vdd_pulse vdd 0
Vbridge vdd_bridge vdd 0

* width code lines
Vw0 width0 vss {(width == 1 || width == 3) ? vdd : 0}
Vw1 width1 vss {width >= 2 ? vdd : 0}

* one rising and one falling edge, 3 ns apart
* The data stand in for the serialiser on the same die, so they are referred to vss and need no pad.
Vdata src vss PULSE(0 {vdd} 1n 60p 60p 3n 100n)
XB din src vdd vss sg13g2_buf_2

* transmitter at strength code 7
XP din width0 width1 up dn vdd_pulse vss pulse_generator
XH up dn vdd vdd vdd coilp coiln vdd_bridge vss hbridge
Vcoil coilp coilp_sense 0

* channel
* The aggressor and clock transmit coils are tied to vss, as their idle bridges' low sides hold them
* (idle bridges in their place moved the model bench's lobes by under 0.05 mV). The clock receive
* coil sits on its own termination.
XK coilp_sense coiln rxp rxn vss vss vss vss vss vss ckrp ckrn vss vss_rx coupled_coils
Xckterm ckrp ckrn vdd_rx vss_rx termination

* receive front end as the load, clocks held low, threshold and trims at code 0
Xfe rxp rxn vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend

* deserialiser input and its wire (about 50 um)
* With the comparator clocks held low nrz never moves, so the deserialiser is stood in for by its load.
XCN nrz vss_rx cparasitic c=17.5f
* The set/reset latch has no reset; it starts low rather than balanced halfway.
.nodeset v(nrz)=0

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0
tran 10p 7n 0 1p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rxp) v(rxn) v(din) v(up) v(dn) i(Vcoil) i(Vpulse) i(Vbridge) v(width0) v(width1)
echo stimulus_done = 1
.endc
.end
