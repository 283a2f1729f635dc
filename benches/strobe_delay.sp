* strobe delay against code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/blocks/clock_buffers.sp

* supplies
* The strobe line has its own source so that its energy is read apart from the load and the bench cells.
Vstrobe vdd_strobe 0 {vdd_rx}
Vload vdd_load 0 {vdd_rx}
Vbench vdd_bench 0 {vdd_rx}

* 625 MHz clock, first rising edge at 2.0 ns
Vck cksrc 0 PULSE(0 {vdd_rx} 2.0n 50p 50p 750p 1.6n)
Xbck ckin cksrc vdd_bench 0 sg13g2_buf_2

* Code k is set 1.2 ns before rising edge 4k of the clock and held 4 periods. The edges
* launched after the change see only the new code, and the hold lets them leave the line first.
Vc0 code0 0 PWL(0 0 7.20n 0 7.25n {vdd_rx} 13.60n {vdd_rx} 13.65n 0 20.00n 0 20.05n {vdd_rx} 26.40n {vdd_rx} 26.45n 0 32.80n 0 32.85n {vdd_rx} 39.20n {vdd_rx} 39.25n 0 45.60n 0 45.65n {vdd_rx} 52.00n {vdd_rx} 52.05n 0 58.40n 0 58.45n {vdd_rx} 64.80n {vdd_rx} 64.85n 0 71.20n 0 71.25n {vdd_rx} 77.60n {vdd_rx} 77.65n 0 84.00n 0 84.05n {vdd_rx} 90.40n {vdd_rx} 90.45n 0 96.80n 0 96.85n {vdd_rx} 103.20n {vdd_rx} 103.25n 0 109.60n 0 109.65n {vdd_rx} 116.00n {vdd_rx} 116.05n 0 122.40n 0 122.45n {vdd_rx} 128.80n {vdd_rx} 128.85n 0 135.20n 0 135.25n {vdd_rx} 141.60n {vdd_rx} 141.65n 0 148.00n 0 148.05n {vdd_rx} 154.40n {vdd_rx} 154.45n 0 160.80n 0 160.85n {vdd_rx} 167.20n {vdd_rx} 167.25n 0 173.60n 0 173.65n {vdd_rx} 180.00n {vdd_rx} 180.05n 0 186.40n 0 186.45n {vdd_rx} 192.80n {vdd_rx} 192.85n 0 199.20n 0 199.25n {vdd_rx} 205.60n {vdd_rx} 205.65n 0 212.00n 0 212.05n {vdd_rx} 218.40n {vdd_rx} 218.45n 0 224.80n 0 224.85n {vdd_rx} 231.20n {vdd_rx} 231.25n 0 237.60n 0 237.65n {vdd_rx} 244.00n {vdd_rx} 244.05n 0 250.40n 0 250.45n {vdd_rx} 256.80n {vdd_rx} 256.85n 0 263.20n 0 263.25n {vdd_rx} 269.60n {vdd_rx} 269.65n 0 276.00n 0 276.05n {vdd_rx} 282.40n {vdd_rx} 282.45n 0 288.80n 0 288.85n {vdd_rx} 295.20n {vdd_rx} 295.25n 0 301.60n 0 301.65n {vdd_rx} 308.00n {vdd_rx} 308.05n 0 314.40n 0 314.45n {vdd_rx} 320.80n {vdd_rx} 320.85n 0 327.20n 0 327.25n {vdd_rx} 333.60n {vdd_rx} 333.65n 0 340.00n 0 340.05n {vdd_rx} 346.40n {vdd_rx} 346.45n 0 352.80n 0 352.85n {vdd_rx} 359.20n {vdd_rx} 359.25n 0 365.60n 0 365.65n {vdd_rx} 372.00n {vdd_rx} 372.05n 0 378.40n 0 378.45n {vdd_rx} 384.80n {vdd_rx} 384.85n 0 391.20n 0 391.25n {vdd_rx} 397.60n {vdd_rx} 397.65n 0 404.00n 0 404.05n {vdd_rx})
Vc1 code1 0 PWL(0 0 13.60n 0 13.65n {vdd_rx} 26.40n {vdd_rx} 26.45n 0 39.20n 0 39.25n {vdd_rx} 52.00n {vdd_rx} 52.05n 0 64.80n 0 64.85n {vdd_rx} 77.60n {vdd_rx} 77.65n 0 90.40n 0 90.45n {vdd_rx} 103.20n {vdd_rx} 103.25n 0 116.00n 0 116.05n {vdd_rx} 128.80n {vdd_rx} 128.85n 0 141.60n 0 141.65n {vdd_rx} 154.40n {vdd_rx} 154.45n 0 167.20n 0 167.25n {vdd_rx} 180.00n {vdd_rx} 180.05n 0 192.80n 0 192.85n {vdd_rx} 205.60n {vdd_rx} 205.65n 0 218.40n 0 218.45n {vdd_rx} 231.20n {vdd_rx} 231.25n 0 244.00n 0 244.05n {vdd_rx} 256.80n {vdd_rx} 256.85n 0 269.60n 0 269.65n {vdd_rx} 282.40n {vdd_rx} 282.45n 0 295.20n 0 295.25n {vdd_rx} 308.00n {vdd_rx} 308.05n 0 320.80n 0 320.85n {vdd_rx} 333.60n {vdd_rx} 333.65n 0 346.40n 0 346.45n {vdd_rx} 359.20n {vdd_rx} 359.25n 0 372.00n 0 372.05n {vdd_rx} 384.80n {vdd_rx} 384.85n 0 397.60n 0 397.65n {vdd_rx})
Vc2 code2 0 PWL(0 0 26.40n 0 26.45n {vdd_rx} 52.00n {vdd_rx} 52.05n 0 77.60n 0 77.65n {vdd_rx} 103.20n {vdd_rx} 103.25n 0 128.80n 0 128.85n {vdd_rx} 154.40n {vdd_rx} 154.45n 0 180.00n 0 180.05n {vdd_rx} 205.60n {vdd_rx} 205.65n 0 231.20n 0 231.25n {vdd_rx} 256.80n {vdd_rx} 256.85n 0 282.40n 0 282.45n {vdd_rx} 308.00n {vdd_rx} 308.05n 0 333.60n 0 333.65n {vdd_rx} 359.20n {vdd_rx} 359.25n 0 384.80n 0 384.85n {vdd_rx})
Vc3 code3 0 PWL(0 0 52.00n 0 52.05n {vdd_rx} 103.20n {vdd_rx} 103.25n 0 154.40n 0 154.45n {vdd_rx} 205.60n {vdd_rx} 205.65n 0 256.80n 0 256.85n {vdd_rx} 308.00n {vdd_rx} 308.05n 0 359.20n 0 359.25n {vdd_rx})
Vc4 code4 0 PWL(0 0 103.20n 0 103.25n {vdd_rx} 205.60n {vdd_rx} 205.65n 0 308.00n 0 308.05n {vdd_rx})
Vc5 code5 0 PWL(0 0 205.60n 0 205.65n {vdd_rx})

* device under test, loaded by the clock buffers and their comparator loads
Xline ckin code0 code1 code2 code3 code4 code5 ckout vdd_strobe 0 strobe_line
Xbuf ckout ck_even ck_odd ck0 ck90 ck180 ck270 vdd_load 0 clock_buffers
* two StrongARM clock inputs of about 15 fF on each comparator clock
Xce ck_even 0 cparasitic c=30f
Xco ck_odd 0 cparasitic c=30f

.control
set num_threads=1
option klu
tran 10p 412.0n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ckin) v(ckout) v(code0) v(code5) i(Vstrobe)
echo strobe_delay deck done
.endc
.end
