* receive clocking and deserialiser
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/package.sp
.include $ROOT/blocks/strobe_line.sp

* receiving die supply
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* block supply senses
* Each block takes its supply through its own sense source so that its energy is read apart.
Vstrobe vdd_strobe vdd_rx 0
Vbuf vdd_buf vdd_rx 0
Vdes vdd_des vdd_rx 0
Vhalf half vss_rx {vdd_rx/2}

* 625 MHz clock and a fixed mid strobe code
Vck cksrc vss_rx PULSE(0 {vdd_rx} 1n 50p 50p 750p 1.6n)
Xbck ckin cksrc vdd_rx vss_rx sg13g2_buf_2

* PRBS7 on nrz
* Bit n starts at nd + 10 ns + n UI. The control section sets nd so that every nrz change
* follows a strobe edge (ck_even or ck_odd rising) by the delay set there.
.param nd=0
Vpat pat vss_rx PWL(0 0 {nd+14.80n} 0 {nd+14.85n} {vdd_rx} {nd+15.60n} {vdd_rx} {nd+15.65n} 0 {nd+19.60n} 0 {nd+19.65n} {vdd_rx} {nd+21.20n} {vdd_rx} {nd+21.25n} 0 {nd+24.40n} 0 {nd+24.45n} {vdd_rx} {nd+25.20n} {vdd_rx} {nd+25.25n} 0 {nd+26.00n} 0 {nd+26.05n} {vdd_rx} {nd+26.80n} {vdd_rx} {nd+26.85n} 0 {nd+29.20n} 0 {nd+29.25n} {vdd_rx} {nd+32.40n} {vdd_rx} {nd+32.45n} 0 {nd+34.00n} 0 {nd+34.05n} {vdd_rx} {nd+34.80n} {vdd_rx} {nd+34.85n} 0 {nd+37.20n} 0 {nd+37.25n} {vdd_rx} {nd+38.00n} {vdd_rx} {nd+38.05n} 0 {nd+38.80n} 0 {nd+38.85n} {vdd_rx} {nd+40.40n} {vdd_rx} {nd+40.45n} 0 {nd+42.00n} 0 {nd+42.05n} {vdd_rx} {nd+44.40n} {vdd_rx} {nd+44.45n} 0 {nd+45.20n} 0 {nd+45.25n} {vdd_rx} {nd+46.00n} {vdd_rx} {nd+46.05n} 0 {nd+46.80n} 0 {nd+46.85n} {vdd_rx} {nd+47.60n} {vdd_rx} {nd+47.65n} 0 {nd+49.20n} 0 {nd+49.25n} {vdd_rx} {nd+53.20n} {vdd_rx} {nd+53.25n} 0 {nd+54.00n} 0 {nd+54.05n} {vdd_rx} {nd+54.80n} {vdd_rx} {nd+54.85n} 0 {nd+58.00n} 0 {nd+58.05n} {vdd_rx} {nd+60.40n} {vdd_rx} {nd+60.45n} 0 {nd+62.80n} 0 {nd+62.85n} {vdd_rx} {nd+63.60n} {vdd_rx} {nd+63.65n} 0 {nd+65.20n} 0 {nd+65.25n} {vdd_rx} {nd+66.00n} {vdd_rx} {nd+66.05n} 0 {nd+67.60n} 0 {nd+67.65n} {vdd_rx} {nd+69.20n} {vdd_rx} {nd+69.25n} 0 {nd+70.00n} 0 {nd+70.05n} {vdd_rx} {nd+71.60n} {vdd_rx} {nd+71.65n} 0 {nd+72.40n} 0 {nd+72.45n} {vdd_rx} {nd+73.20n} {vdd_rx} {nd+73.25n} 0 {nd+74.00n} 0 {nd+74.05n} {vdd_rx} {nd+75.60n} {vdd_rx} {nd+75.65n} 0 {nd+76.40n} 0 {nd+76.45n} {vdd_rx} {nd+79.60n} {vdd_rx} {nd+79.65n} 0 {nd+80.40n} 0 {nd+80.45n} {vdd_rx} {nd+82.00n} {vdd_rx} {nd+82.05n} 0 {nd+84.40n} 0 {nd+84.45n} {vdd_rx} {nd+86.00n} {vdd_rx} {nd+86.05n} 0 {nd+86.80n} 0 {nd+86.85n} {vdd_rx} {nd+87.60n} {vdd_rx} {nd+87.65n} 0 {nd+89.20n} 0 {nd+89.25n} {vdd_rx} {nd+90.00n} {vdd_rx} {nd+90.05n} 0 {nd+90.80n} 0 {nd+90.85n} {vdd_rx} {nd+93.20n} {vdd_rx} {nd+93.25n} 0 {nd+94.00n} 0 {nd+94.05n} {vdd_rx} {nd+96.40n} {vdd_rx} {nd+96.45n} 0 {nd+98.00n} 0 {nd+98.05n} {vdd_rx} {nd+99.60n} {vdd_rx} {nd+99.65n} 0 {nd+101.20n} 0 {nd+101.25n} {vdd_rx} {nd+102.00n} {vdd_rx} {nd+102.05n} 0 {nd+102.80n} 0 {nd+102.85n} {vdd_rx} {nd+103.60n} {vdd_rx} {nd+103.65n} 0 {nd+104.40n} 0 {nd+104.45n} {vdd_rx} {nd+105.20n} {vdd_rx} {nd+105.25n} 0 {nd+106.00n} 0 {nd+106.05n} {vdd_rx} {nd+111.60n} {vdd_rx} {nd+111.65n} 0 {nd+116.40n} 0 {nd+116.45n} {vdd_rx} {nd+117.20n} {vdd_rx} {nd+117.25n} 0)
Xbnrz nrz pat vdd_rx vss_rx sg13g2_buf_1

* blocks under test
* strobe code 32, the first 32 segments on
* Give the floating plates of the segments that are off a DC path, so the operating point converges.
.option rshunt=1e12
Xline ckin
+ vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx
+ ckout vdd_strobe vss_rx strobe_line
Xbuf ckout ck_even ck_odd ck0 ck90 ck180 ck270 vdd_buf vss_rx clock_buffers
* calibration mux passing nrz, held decisions idle
Xdes nrz vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx ck0 ck90 ck180 ck270 q0 q1 q2 q3 ck_nibble vdd_des vss_rx deserialiser

* comparator and 4:8 stage loads
* Two StrongARM clock inputs of about 15 fF stand in for the front end on each comparator clock,
* because its four comparators would cost more than the blocks under test.
Xce ck_even vss_rx cparasitic c=30f
Xco ck_odd vss_rx cparasitic c=30f
Xcn ck_nibble vss_rx cparasitic c=10f
Xcq0 q0 vss_rx cparasitic c=3f
Xcq1 q1 vss_rx cparasitic c=3f
Xcq2 q2 vss_rx cparasitic c=3f
Xcq3 q3 vss_rx cparasitic c=3f

.control
set num_threads=1
option klu
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0

* find the strobe phase and the nrz buffer delay
tran 10p 16.0n
meas tran strobe_edge when v(ck_even)=v(half) rise=1 td=8n
meas tran nrz_edge when v(nrz)=v(half) cross=1
let nrz_after = 200e-12
let nd_new = strobe_edge + nrz_after - nrz_edge
let nd_new = nd_new - 0.8e-9 * floor(nd_new / 0.8e-9)
echo nrz alignment $&nd_new
alterparam nd = $&nd_new
reset

* Set KLU and the held-source start again, because reset drops both. The operating point at typical with
* the receiving die on its package failed under the sparse solver.
option klu
optran 0 0 0 50p 48n 0

* run the pattern
tran 10p 119.6n
set wr_singlescale
set wr_vecnames

* name the samplers' own clocks and data input
let sampler0 = v(xdes.ck0_local)
let sampler90 = v(xdes.ck90_local)
let sampler180 = v(xdes.ck180_local)
let sampler270 = v(xdes.ck270_local)
let sampler_data = v(xdes.data_n)
wrdata waves.txt v(ckin) v(ckout) v(ck_even) v(ck_odd) v(ck0) v(ck90) v(ck180) v(ck270) v(nrz) sampler0 sampler90 sampler180 sampler270 sampler_data v(q0) v(q1) v(q2) v(q3) v(ck_nibble) i(Vbuf) i(Vdes) i(Vstrobe)
echo rx_clocking deck done
.endc
.end
