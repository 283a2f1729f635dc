* pulse generator on-time against width code, with bridge and coil load
.include $ROOT/blocks/pulse_generator.sp
.include $ROOT/blocks/hbridge.sp
.include $ROOT/blocks/clock_hbridge.sp
.include $ROOT/channel/coupled_coils.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdr vdd_rx 0 {vdd_rx}

* one rising and one falling edge, then a 150 ps glitch (counted, since there is no glitch filter)
Vdata src 0 PULSE(0 {vdd} 1n 60p 60p 2n 100n)
Vglitch srcg 0 PWL(0 0 1n 0 1.06n {vdd} 1.15n {vdd} 1.21n 0)

* width code 0
XB0 din0 src vdd vss sg13g2_buf_2
XP0 din0 vss vss up0 dn0 vdd vss pulse_generator
XH0 up0 dn0 vdd vdd vdd cp0 cn0 vdd vss hbridge
XK0 cp0 cn0 rp0 rn0 a0 a0 a0 a0 a0 a0 a0 a0 vss vss coupled_coils
RA0 a0 vss 50
RR0p rp0 vss 200
RR0n rn0 vss 200

* width code 1
XB1 din1 src vdd vss sg13g2_buf_2
XP1 din1 vdd vss up1 dn1 vdd vss pulse_generator
XH1 up1 dn1 vdd vdd vdd cp1 cn1 vdd vss hbridge
XK1 cp1 cn1 rp1 rn1 a1 a1 a1 a1 a1 a1 a1 a1 vss vss coupled_coils
RA1 a1 vss 50
RR1p rp1 vss 200
RR1n rn1 vss 200

* width code 2
XB2 din2 src vdd vss sg13g2_buf_2
XP2 din2 vss vdd up2 dn2 vdd vss pulse_generator
XH2 up2 dn2 vdd vdd vdd cp2 cn2 vdd vss hbridge
XK2 cp2 cn2 rp2 rn2 a2 a2 a2 a2 a2 a2 a2 a2 vss vss coupled_coils
RA2 a2 vss 50
RR2p rp2 vss 200
RR2n rn2 vss 200

* width code 3
XB3 din3 src vdd vss sg13g2_buf_2
XP3 din3 vdd vdd up3 dn3 vdd vss pulse_generator
XH3 up3 dn3 vdd vdd vdd cp3 cn3 vdd vss hbridge
XK3 cp3 cn3 rp3 rn3 a3 a3 a3 a3 a3 a3 a3 a3 vss vss coupled_coils
RA3 a3 vss 50
RR3p rp3 vss 200
RR3n rn3 vss 200

* clock setting at width code 0, with the bridge in its clock setting
XBck dinck src vdd vss sg13g2_buf_2
XPck dinck upck dnck vdd vss clock_pulse_generator
XHck upck dnck cpck cnck vdd vss clock_hbridge
XKck cpck cnck rpck rnck ack ack ack ack ack ack ack ack vss vss coupled_coils
RAck ack vss 50
RRckp rpck vss 200
RRckn rnck vss 200

* glitch
XBg ding srcg vdd vss sg13g2_buf_2
XPg ding vdd vss upg dng vdd vss pulse_generator
XHg upg dng vdd vdd vdd cpg cng vdd vss hbridge
XKg cpg cng rpg rng ag ag ag ag ag ag ag ag vss vss coupled_coils
RAg ag vss 50
RRgp rpg vss 200
RRgn rng vss 200

.control
set num_threads=1
tran 2p 5n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(up0) v(dn0) v(up1) v(dn1) v(up2) v(dn2) v(up3) v(dn3) v(upck) v(dnck) v(upg) v(dng) v(din0) v(din1) v(din2) v(din3) v(dinck) v(ding)
echo stimulus_done = 1
.endc
.end
