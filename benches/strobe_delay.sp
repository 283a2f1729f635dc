* strobe delay against code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/blocks/strobe_line.sp

* supplies
* The strobe line has its own source so that its energy is read apart from the bench cells.
Vstrobe vdd_strobe 0 {vdd_rx}
Vbench vdd_bench 0 {vdd_rx}
.csparam supply={vdd_rx}
* Run longer at the slow corner, where the line at code 63 takes about 4 ns.
.csparam stop_time={vdd_rx < 1.17 ? 7.6e-9 : 6.0e-9}

* 625 MHz clock, rising edges at 0.1, 1.7 and 3.3 ns
Vck cksrc 0 PULSE(0 {vdd_rx} 0.1n 50p 50p 750p 1.6n)
Xbck ckin cksrc vdd_bench 0 sg13g2_buf_2

* code inputs, set by the control section
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0

* device under test, loaded like the clock_buffers input
Xline ckin code0 code1 code2 code3 code4 code5 ckout vdd_strobe 0 strobe_line
Xload ckbuf ckout vdd_bench 0 sg13g2_inv_1

.control
set num_threads=1
option klu
let half = supply / 2
let window_end = stop_time - 0.1e-9
let window_start = window_end - 1.6e-9
echo code in_rise out_rise in_fall out_fall energy > delays.txt
let code = 0
while code < 64
  let bit = code
  let index = 0
  while index < 6
    let level = supply * (bit - 2 * floor(bit / 2))
    alter vc$&index dc = $&level
    let bit = floor(bit / 2)
    let index = index + 1
  end
  tran 20p $&stop_time
  * Measure the second edges, so the first period settles any plate left floating by the new code.
  let in_rise = -1
  let out_rise = -1
  let in_fall = -1
  let out_fall = -1
  meas tran in_rise when v(ckin)=$&half rise=2
  meas tran out_rise when v(ckout)=$&half rise=2
  meas tran in_fall when v(ckin)=$&half fall=2
  meas tran out_fall when v(ckout)=$&half fall=2
  let charge = 0
  meas tran charge integ i(vstrobe) from=$&window_start to=$&window_end
  let energy = -charge * supply
  echo $&code $&in_rise $&out_rise $&in_fall $&out_fall $&energy >> delays.txt
  destroy
  let code = code + 1
end
echo strobe_delay deck done
.endc
.end
