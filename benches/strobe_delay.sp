* strobe delay against code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/package.sp
.include $ROOT/blocks/strobe_line.sp

* receiving die supply
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* strobe line supply sense
Vstrobe vdd_strobe vdd_rx 0
.csparam supply={vdd_rx}
* Run longer at the slow corner, where the line at code 63 takes about 4 ns.
.csparam stop_time={vdd_rx < 1.17 ? 7.6e-9 : 6.0e-9}

* 625 MHz clock, rising edges at 0.1, 1.7 and 3.3 ns
Vck cksrc vss_rx PULSE(0 {vdd_rx} 0.1n 50p 50p 750p 1.6n)
Xbck ckin cksrc vdd_rx vss_rx sg13g2_buf_2

* thermometer inputs, raised one a code by the control section
Von1 on1 vss_rx 0
Von2 on2 vss_rx 0
Von3 on3 vss_rx 0
Von4 on4 vss_rx 0
Von5 on5 vss_rx 0
Von6 on6 vss_rx 0
Von7 on7 vss_rx 0
Von8 on8 vss_rx 0
Von9 on9 vss_rx 0
Von10 on10 vss_rx 0
Von11 on11 vss_rx 0
Von12 on12 vss_rx 0
Von13 on13 vss_rx 0
Von14 on14 vss_rx 0
Von15 on15 vss_rx 0
Von16 on16 vss_rx 0
Von17 on17 vss_rx 0
Von18 on18 vss_rx 0
Von19 on19 vss_rx 0
Von20 on20 vss_rx 0
Von21 on21 vss_rx 0
Von22 on22 vss_rx 0
Von23 on23 vss_rx 0
Von24 on24 vss_rx 0
Von25 on25 vss_rx 0
Von26 on26 vss_rx 0
Von27 on27 vss_rx 0
Von28 on28 vss_rx 0
Von29 on29 vss_rx 0
Von30 on30 vss_rx 0
Von31 on31 vss_rx 0
Von32 on32 vss_rx 0
Von33 on33 vss_rx 0
Von34 on34 vss_rx 0
Von35 on35 vss_rx 0
Von36 on36 vss_rx 0
Von37 on37 vss_rx 0
Von38 on38 vss_rx 0
Von39 on39 vss_rx 0
Von40 on40 vss_rx 0
Von41 on41 vss_rx 0
Von42 on42 vss_rx 0
Von43 on43 vss_rx 0
Von44 on44 vss_rx 0
Von45 on45 vss_rx 0
Von46 on46 vss_rx 0
Von47 on47 vss_rx 0
Von48 on48 vss_rx 0
Von49 on49 vss_rx 0
Von50 on50 vss_rx 0
Von51 on51 vss_rx 0
Von52 on52 vss_rx 0
Von53 on53 vss_rx 0
Von54 on54 vss_rx 0
Von55 on55 vss_rx 0
Von56 on56 vss_rx 0
Von57 on57 vss_rx 0
Von58 on58 vss_rx 0
Von59 on59 vss_rx 0
Von60 on60 vss_rx 0
Von61 on61 vss_rx 0
Von62 on62 vss_rx 0
Von63 on63 vss_rx 0

* device under test
Xline ckin
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32
+ on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ ckout vdd_strobe vss_rx strobe_line

* clock_buffers input
* The buffers' 0.8/1.2 um input inverter and 20 um of wire, about 6 fF, stand in for the block,
* because the whole divider at each of the 64 codes would cost more than the line itself.
XCload ckout vss_rx cparasitic c=6f

.control
set num_threads=1
option klu
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0
let half = supply / 2
let window_end = stop_time - 0.1e-9
let window_start = window_end - 1.6e-9
echo code in_rise out_rise in_fall out_fall energy > delays.txt
let code = 0
while code < 64
  if code > 0
    alter von$&code dc = $&supply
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
