* deserialiser sampler setup and hold
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/package.sp

* receiving die supply
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling
Vhalf half vss_rx {vdd_rx/2}

* 625 MHz clock into the clock buffers
Vck cksrc vss_rx PULSE(0 {vdd_rx} 1n 50p 50p 750p 1.6n)
Xbck ckin cksrc vdd_rx vss_rx sg13g2_buf_2

* nrz sliding past the ck90 sampling edges
* nrz changes once every nibble plus step, so each change lands step later against the ck90
* edge than the one before, and the ck90 sampler sees alternate values. The control section
* places the first change first_lead ahead of a ck90 edge.
.param nd=0 step=4p
Vpat pat vss_rx PULSE(0 {vdd_rx} {nd} 50p 50p {3.2n+step-50p} {6.4n+2*step})
Xbnrz nrz pat vdd_rx vss_rx sg13g2_buf_1

* blocks under test
Xbuf ckin ck_even ck_odd ck0 ck90 ck180 ck270 vdd_rx vss_rx clock_buffers
Xdes nrz vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx ck0 ck90 ck180 ck270 q0 q1 q2 q3 ck_nibble vdd_rx vss_rx deserialiser

* comparator and 4:8 stage loads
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
optran 0 0 0 50p 48n 0

* find a ck90 sampling edge after the divider settles
tran 10p 20n
meas tran ck90_edge when v(xdes.ck90_local)=v(half) rise=1 td=14n
let first_lead = 450e-12
let nd_new = ck90_edge - first_lead
echo first nrz change $&nd_new
alterparam nd = $&nd_new
reset

* Set KLU and the held-source start again, because reset drops both.
option klu
optran 0 0 0 50p 48n 0

* slide nrz over 600 ps of ck90 edges
tran 10p 500n 0 5p
set wr_singlescale
set wr_vecnames
let sampler_clock = v(xdes.ck90_local)
let sampler_data = v(xdes.data_n)
let sampler_output = v(xdes.r1)
wrdata waves.txt sampler_clock sampler_data sampler_output v(half)
echo sampler_window deck done
.endc
.end
