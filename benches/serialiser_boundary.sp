* serialiser boundary bits
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/package.sp
.include $ROOT/blocks/pulse_generator.sp

* transmitting die supply
Vtx board_vdd 0 {vdd}
Xpackage board_vdd 0 vdd vss die_package
Xdecoupling vdd vss decoupling

* serialiser supply sense
Vser vdd_ser vdd 0

* quarter-rate phases, 312.5 MHz, ck0 rises at 2 ns
Vck0 src0 0 PULSE(0 {vdd} 2.0n 50p 50p 1.55n 3.2n)
Vck90 src90 0 PULSE(0 {vdd} 2.8n 50p 50p 1.55n 3.2n)
Vck180 src180 0 PULSE(0 {vdd} 3.6n 50p 50p 1.55n 3.2n)
Vck270 src270 0 PULSE(0 {vdd} 4.4n 50p 50p 1.55n 3.2n)
Rck0 src0 board_ck0 50
Rck90 src90 board_ck90 50
Rck180 src180 board_ck180 50
Rck270 src270 board_ck270 50
Xpad_ck0 board_ck0 pin_ck0 vss signal_pad
Xpad_ck90 board_ck90 pin_ck90 vss signal_pad
Xpad_ck180 board_ck180 pin_ck180 vss signal_pad
Xpad_ck270 board_ck270 pin_ck270 vss signal_pad
Xbck0 ck0 pin_ck0 vdd vss sg13g2_buf_2
Xbck90 ck90 pin_ck90 vdd vss sg13g2_buf_2
Xbck180 ck180 pin_ck180 vdd vss sg13g2_buf_2
Xbck270 ck270 pin_ck270 vdd vss sg13g2_buf_2

* nibble clock on ck0
Xbnib clk_nibble pin_ck0 vdd vss sg13g2_buf_1

* nibble pattern
* The nibble comes from the die's own logic, so its sources are referred to vss and reach the
* registers without a pad. Each nibble is set up half a period ahead of the ck0 edge that loads
* it. Nibbles 0 to 17 place a transition at every boundary, nibbles 18 to 29 carry 48 bits of PRBS7.
Vpat0 pat0 vss PWL(0 0 6.80n 0 6.85n {vdd} 10.00n {vdd} 10.05n 0 22.80n 0 22.85n {vdd} 26.00n {vdd} 26.05n 0 29.20n 0 29.25n {vdd} 42.00n {vdd} 42.05n 0 51.60n 0 51.65n {vdd} 58.00n {vdd} 58.05n 0 67.60n 0 67.65n {vdd} 70.80n {vdd} 70.85n 0 74.00n 0 74.05n {vdd} 80.40n {vdd} 80.45n 0 86.80n 0 86.85n {vdd})
Vpat1 pat1 vss PWL(0 0 10.00n 0 10.05n {vdd} 13.20n {vdd} 13.25n 0 22.80n 0 22.85n {vdd} 29.20n {vdd} 29.25n 0 32.40n 0 32.45n {vdd} 42.00n {vdd} 42.05n 0 45.20n 0 45.25n {vdd} 51.60n {vdd} 51.65n 0 67.60n 0 67.65n {vdd} 70.80n {vdd} 70.85n 0 77.20n 0 77.25n {vdd} 80.40n {vdd} 80.45n 0 86.80n 0 86.85n {vdd} 93.20n {vdd} 93.25n 0)
Vpat2 pat2 vss PWL(0 0 13.20n 0 13.25n {vdd} 16.40n {vdd} 16.45n 0 22.80n 0 22.85n {vdd} 32.40n {vdd} 32.45n 0 35.60n 0 35.65n {vdd} 42.00n {vdd} 42.05n 0 51.60n 0 51.65n {vdd} 58.00n {vdd} 58.05n 0 61.20n 0 61.25n {vdd} 64.40n {vdd} 64.45n 0 70.80n 0 70.85n {vdd} 74.00n {vdd} 74.05n 0 77.20n 0 77.25n {vdd} 86.80n {vdd} 86.85n 0 90.00n 0 90.05n {vdd})
Vpat3 pat3 vss PWL(0 0 16.40n 0 16.45n {vdd} 19.60n {vdd} 19.65n 0 22.80n 0 22.85n {vdd} 35.60n {vdd} 35.65n 0 38.80n 0 38.85n {vdd} 42.00n {vdd} 42.05n 0 45.20n 0 45.25n {vdd} 51.60n {vdd} 51.65n 0 77.20n 0 77.25n {vdd} 80.40n {vdd} 80.45n 0)

* nibble registers
Xreg0 d0 clk_nibble pat0 vdd vdd vss sg13g2_dfrbpq_1
Xreg1 d1 clk_nibble pat1 vdd vdd vss sg13g2_dfrbpq_1
Xreg2 d2 clk_nibble pat2 vdd vdd vss sg13g2_dfrbpq_1
Xreg3 d3 clk_nibble pat3 vdd vdd vss sg13g2_dfrbpq_1

* nibble wiring from the logic, about 100 um
XCW1 d0 vss cparasitic c=15f
XCW2 d1 vss cparasitic c=15f
XCW3 d2 vss cparasitic c=15f
XCW4 d3 vss cparasitic c=15f

* block under test
Xdut d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd_ser vss serialiser

* pulse generator load at width code 1
* The bridge and coil behind up and dn do not reach dout, so they are left out and their
* inputs are stood in for by the bridge's gate load of about 100 fF on each.
XCW5 dout vss cparasitic c=4.5f
Xload dout vdd vss up dn vdd vss pulse_generator
XCU up vss cparasitic c=100f
XCD dn vss cparasitic c=100f

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0
set wr_singlescale
set wr_vecnames
tran 50p 102.5n
wrdata waves.txt v(ck0) v(dout) v(pat0) v(pat1) v(pat2) v(pat3) v(vdd_ser) i(vser)
echo serialiser_boundary done
.endc

.end
