* pulse generator on-time against width code, with bridge and coil load
.include $ROOT/benches/package.sp
.include $ROOT/blocks/pulse_generator.sp
.include $ROOT/blocks/hbridge.sp
.include $ROOT/blocks/clock_hbridge.sp
.include $ROOT/blocks/termination.sp
.include $ROOT/channel/coupled_coils.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* transmitting die supply
Vtx board_vdd 0 {vdd}
Xpackage board_vdd 0 vdd vss die_package
Xdecoupling vdd vss decoupling

* receiving die supply
* Only the coil terminations are on this die. They load each receive coil as in the lane.
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* one rising and one falling edge, then a 150 ps glitch (counted, since there is no glitch filter)
* The data stand in for the serialiser on the same die, so they are referred to vss and need no pad.
Vdata pin_data vss PULSE(0 {vdd} 1n 60p 60p 2n 100n)
Vglitch pin_glitch vss PWL(0 0 1n 0 1.06n {vdd} 1.15n {vdd} 1.21n 0)

* width code 0
* Each channel's aggressor and clock transmit coils are tied to vss, as their idle bridges' low sides hold them.
XB0 din0 pin_data vdd vss sg13g2_buf_2
XP0 din0 vss vss up0 dn0 vdd vss pulse_generator
XH0 up0 dn0 vdd vdd vdd cp0 cn0 vdd vss hbridge
XK0 cp0 cn0 rp0 rn0 vss vss vss vss vss vss ckp0 ckn0 vss vss_rx coupled_coils
XT0 rp0 rn0 vdd_rx vss_rx termination
XTck0 ckp0 ckn0 vdd_rx vss_rx termination

* width code 1
XB1 din1 pin_data vdd vss sg13g2_buf_2
XP1 din1 vdd vss up1 dn1 vdd vss pulse_generator
XH1 up1 dn1 vdd vdd vdd cp1 cn1 vdd vss hbridge
XK1 cp1 cn1 rp1 rn1 vss vss vss vss vss vss ckp1 ckn1 vss vss_rx coupled_coils
XT1 rp1 rn1 vdd_rx vss_rx termination
XTck1 ckp1 ckn1 vdd_rx vss_rx termination

* width code 2
XB2 din2 pin_data vdd vss sg13g2_buf_2
XP2 din2 vss vdd up2 dn2 vdd vss pulse_generator
XH2 up2 dn2 vdd vdd vdd cp2 cn2 vdd vss hbridge
XK2 cp2 cn2 rp2 rn2 vss vss vss vss vss vss ckp2 ckn2 vss vss_rx coupled_coils
XT2 rp2 rn2 vdd_rx vss_rx termination
XTck2 ckp2 ckn2 vdd_rx vss_rx termination

* width code 3
XB3 din3 pin_data vdd vss sg13g2_buf_2
XP3 din3 vdd vdd up3 dn3 vdd vss pulse_generator
XH3 up3 dn3 vdd vdd vdd cp3 cn3 vdd vss hbridge
XK3 cp3 cn3 rp3 rn3 vss vss vss vss vss vss ckp3 ckn3 vss vss_rx coupled_coils
XT3 rp3 rn3 vdd_rx vss_rx termination
XTck3 ckp3 ckn3 vdd_rx vss_rx termination

* forwarded clock, on the clock coil pair
XBck dinck pin_data vdd vss sg13g2_buf_2
XPck dinck upck dnck vdd vss clock_pulse_generator
XHck upck dnck cpck cnck vdd vss clock_hbridge
XKck vss vss rpck rnck vss vss vss vss cpck cnck ckpck cknck vss vss_rx coupled_coils
XTck rpck rnck vdd_rx vss_rx termination
XTckck ckpck cknck vdd_rx vss_rx termination

* glitch
XBg ding pin_glitch vdd vss sg13g2_buf_2
XPg ding vdd vss upg dng vdd vss pulse_generator
XHg upg dng vdd vdd vdd cpg cng vdd vss hbridge
XKg cpg cng rpg rng vss vss vss vss vss vss ckpg ckng vss vss_rx coupled_coils
XTg rpg rng vdd_rx vss_rx termination
XTckg ckpg ckng vdd_rx vss_rx termination

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0
tran 10p 5n 0 2p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(up0) v(dn0) v(up1) v(dn1) v(up2) v(dn2) v(up3) v(dn3) v(upck) v(dnck) v(upg) v(dng) v(din0) v(din1) v(din2) v(din3) v(dinck) v(ding)
echo stimulus_done = 1
.endc
.end
