* offset: calibration search and residual offset of the four comparators of one front end

.include $ROOT/channel/coupled_coils.sp
.include $ROOT/benches/package.sp
.include $ROOT/blocks/rx_frontend.sp

* die supplies through their packages
vtx board_vdd 0 {vdd}
Xpackage_tx board_vdd 0 vdd vss die_package
Xdecoupling_tx vdd vss decoupling
vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* coils, the transmit side of each terminated as an idle bridge
Xch txp txn rx_p rx_n ag1p ag1n ag2p ag2n cktp cktn ckrp ckrn vss vss_rx coupled_coils
rtxp txp vss 50
rtxn txn vss 50
rag1p ag1p vss 50
rag1n ag1n vss 50
rag2p ag2p vss 50
rag2n ag2n vss 50
rcktp cktp vss 50
rcktn cktn vss 50
rckrp ckrp vss_rx 50
rckrn ckrn vss_rx 50

* test input, a current across the receive coil's terminals
* The coil shorts rx_p to rx_n at DC through its metal, so the input is about 11 ohm times
* the current and moves with the coil's temperature. The search reads the actual
* v(rx_p) - v(rx_n) at each clock edge and takes no level from these sources. The even
* sources hold their level from 0.45 ns before each ck_even edge to 0.25 ns after it, and the
* odd ones for the next 0.8 ns, so each phase sees a level of its own, settled through its
* aperture.
iinput_even_p vss_rx rx_p pulse(0 0 1 100p 100p 700p 2)
iinput_even_n rx_n vss_rx pulse(0 0 1 100p 100p 700p 2)
iinput_odd_p vss_rx rx_p pulse(0 0 1 100p 100p 700p 2)
iinput_odd_n rx_n vss_rx pulse(0 0 1 100p 100p 700p 2)

* trim gates, one source a bit
* Each is set by alter while the run stands still between decisions, and moves to its new
* level over a 50 ps edge.
vt00 t0_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt01 t0_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt02 t0_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt03 t0_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt04 t0_4 vss_rx pulse(0 0 1 50p 50p 1 2)
vt10 t1_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt11 t1_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt12 t1_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt13 t1_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt14 t1_4 vss_rx pulse(0 0 1 50p 50p 1 2)
vt20 t2_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt21 t2_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt22 t2_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt23 t2_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt24 t2_4 vss_rx pulse(0 0 1 50p 50p 1 2)
vt30 t3_0 vss_rx pulse(0 0 1 50p 50p 1 2)
vt31 t3_1 vss_rx pulse(0 0 1 50p 50p 1 2)
vt32 t3_2 vss_rx pulse(0 0 1 50p 50p 1 2)
vt33 t3_3 vss_rx pulse(0 0 1 50p 50p 1 2)
vt34 t3_4 vss_rx pulse(0 0 1 50p 50p 1 2)

* comparator clocks from the clock buffers
* The clock runs through the whole search, so every comparator decides once a period with the
* other phase's precharge kicking into its aperture, as during calibration in the lane.
vclock clock_board 0 pulse(0 {vdd_rx} 50p 40p 40p 760p 1.6n)
rclock clock_board clock_bond 50
Xclock_pad clock_bond clock_pad vss_rx signal_pad
xclock ck clock_pad vdd_rx vss_rx sg13g2_buf_4
xbuffers ck ck_even ck_odd ck0 ck90 ck180 ck270 vdd_rx vss_rx clock_buffers

* front end at threshold code 0
Xfe rx_p rx_n ck_even ck_odd
+ t0_0 t0_1 t0_2 t0_3 t0_4
+ t1_0 t1_1 t1_2 t1_3 t1_4
+ t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend

* next stages, the deserialiser and the calibration mux
XCWZ nrz vss_rx cparasitic c=7.5f
* The set/reset latch has no reset; it starts low rather than balanced halfway.
.nodeset v(nrz)=0
XCW11 dec0 vss_rx cparasitic c=5f
XCW12 dec1 vss_rx cparasitic c=5f
XCW13 dec2 vss_rx cparasitic c=5f
XCW14 dec3 vss_rx cparasitic c=5f

* decisions and inputs read by the search
.save v(vdd_rx) v(vss_rx) v(rx_p) v(rx_n) v(ck_even) v(ck_odd) v(dec0) v(dec1) v(dec2) v(dec3)

* Go straight to gmin stepping at the operating point. Plain Newton never converges from
* the precharged start and spent 100 iterations before the stepping began.
.option noopiter

* Trapezoidal integration took a third of the CPU time of gear on this deck.
.options method=trap trtol=20

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0

* search state
* Vectors made in the const plot outlive the run's own plot, which stays open between stops.
setplot const
let level = @vrx[dc]
let half = level/2
let period = 1.6e-9
let span = 0.012
let cycles = 13
let events = 2*cycles
let run_stop = 2e-9 + events*0.8e-9
let powers = 2^vector(5)
let side = vector(4)*0 + 1
let side[1] = -1
let side[3] = -1
let code = vector(4)*0
let trial = vector(4)*0
let applied = vector(4)*0
let polarity = vector(4)*0
let said = vector(4)*0
let seen = vector(4)*0
let anchor = vector(4)*0
let readout = vector(3)*0
let low = vector(4)*0 - span
let high_bound = vector(4)*0 + span
let phase_mask = vector(4)*0
let own = vector(4)*0
let upper = vector(4)*0
let lower = vector(4)*0
let kept = vector(4)*0
let gain = 11
let current = 0
let current_even = 0
let current_odd = 0
let failures = 0
let event = 0
let cycle = 0
let phase = 0
let edge_count = 1
let first_edge = 0
let stop_at = 0.9e-9
let read_at = 0
let change_at = 0
let level_at = 0
let weight = 0
let target = 0
let input_mv = 0
let width_set = 0
let width_reset = 0
let was = 0
let now = 0

* find the first ck_even edge, then stand still after each phase's decision
* Every stop lies 1.03 ns after the edge of the phase that it reads and 0.23 ns after the
* other phase's edge. The phase's new trims and next input level follow at once, long before
* its next edge and after the other phase's aperture.
stop when time > $&stop_at
tran 10p $&run_stop
set run_plot = $curplot
meas tran first_edge when v(ck_even)=$&half rise=1
let const.first_edge = first_edge
setplot const
let stop_at = first_edge + 1.03e-9
let read_at = stop_at - 10e-12
setplot $run_plot
delete all
stop when time > $&stop_at
resume

repeat 26

  * read the decisions and the input at this phase's edge
  * A meas that fails leaves its old vector, so each is set to -1 first.
  let input = v(rx_p) - v(rx_n)
  let high0 = -1
  let high1 = -1
  let high2 = -1
  let high3 = -1
  let input_at_edge = -1
  meas tran high0 find v(dec0) at=$&read_at
  meas tran high1 find v(dec1) at=$&read_at
  meas tran high2 find v(dec2) at=$&read_at
  meas tran high3 find v(dec3) at=$&read_at
  if phase eq 0
    meas tran input_at_edge find input when v(ck_even)=$&half rise=$&edge_count
    let readout[0] = high0
    let readout[1] = high1
  else
    meas tran input_at_edge find input when v(ck_odd)=$&half rise=$&edge_count
    let readout[0] = high2
    let readout[1] = high3
  end
  let readout[2] = input_at_edge
  setplot const

  * this phase's comparators
  let phase_mask = vector(4)*0
  if phase eq 0
    let phase_mask[0] = 1
    let phase_mask[1] = 1
    let current = current_even
  else
    let phase_mask[2] = 1
    let phase_mask[3] = 1
    let current = current_odd
  end
  let failures = failures + (readout[0] lt -0.5) + (readout[1] lt -0.5)
  if phase eq 0
    let said[0] = readout[0] gt half
    let said[1] = readout[1] gt half
  else
    let said[2] = readout[0] gt half
    let said[3] = readout[1] gt half
  end
  let seen = phase_mask*readout[2] + (1 - phase_mask)*seen
  let own = side*seen

  * refine the input per unit of test current from any level of a few mV
  if abs(current) gt 0.2e-3
    let gain = readout[2]/current
  end

  * sign bit subtracts when the comparator said 1 with every trim at zero
  if cycle eq 0
    let polarity = phase_mask*said + (1 - phase_mask)*polarity
    let code = 16*polarity
    let anchor = phase_mask*own + (1 - phase_mask)*anchor
    let input_mv = 1e3*readout[2]
    echo "calibration_sign $&phase $&polarity"
    echo "input_at_zero_mv $&phase $&input_mv"
  end

  * keep a magnitude bit while the decision keeps the first polarity
  * The input at the last kept code bounds the flip point from the polarity's side.
  if cycle gt 0
    if cycle lt 5
      let weight = 2^(4 - cycle)
      let kept = phase_mask*(said eq polarity)
      let code = code + weight*kept
      let anchor = kept*own + (1 - kept)*anchor
      echo "calibration_bit $&weight $&code"
    end
  end
  if cycle eq 4
    let high_bound = phase_mask*(polarity*anchor + (1 - polarity)*span) + (1 - phase_mask)*high_bound
    let low = phase_mask*((1 - polarity)*anchor - polarity*span) + (1 - phase_mask)*low
  end

  * narrow both flip points of the phase from the side that the decision rules out
  * A comparator's own input is side times v(rx_p) - v(rx_n) as read at its edge. That can
  * land outside its interval, so a bound only ever moves inwards.
  if cycle gt 4
    let upper = phase_mask*said*own + (1 - phase_mask*said)*high_bound
    let lower = phase_mask*(1 - said)*own + (1 - phase_mask*(1 - said))*low
    let high_bound = (upper + high_bound - abs(upper - high_bound))/2
    let low = (lower + low + abs(lower - low))/2
  end

  * next trial code of the phase
  if cycle lt 4
    let weight = 2^(3 - cycle)
    let trial = phase_mask*(code + weight) + (1 - phase_mask)*trial
  else
    let trial = phase_mask*code + (1 - phase_mask)*trial
  end

  * next input level, the middle of the wider interval of the phase's two comparators
  * The set comparator's interval lies the same way round on v(rx_p) - v(rx_n), the reset
  * one's mirrored.
  let target = 0
  if cycle gt 3
    if phase eq 0
      let width_set = high_bound[0] - low[0]
      let width_reset = high_bound[1] - low[1]
      let target = (low[0] + high_bound[0])/2
      if width_reset gt width_set
        let target = -(low[1] + high_bound[1])/2
      end
    else
      let width_set = high_bound[2] - low[2]
      let width_reset = high_bound[3] - low[3]
      let target = (low[2] + high_bound[2])/2
      if width_reset gt width_set
        let target = -(low[3] + high_bound[3])/2
      end
    end
  end
  let current = target/gain

  * apply the new trims and level, each with a real edge, just after this stop
  * A bit that keeps its level is left alone, because each change costs the run small steps.
  let change_at = stop_at + 20e-12
  let bits0 = level*(floor(trial[0]/powers) - 2*floor(trial[0]/(2*powers)))
  let bits1 = level*(floor(trial[1]/powers) - 2*floor(trial[1]/(2*powers)))
  let bits2 = level*(floor(trial[2]/powers) - 2*floor(trial[2]/(2*powers)))
  let bits3 = level*(floor(trial[3]/powers) - 2*floor(trial[3]/(2*powers)))
  let was0 = level*(floor(applied[0]/powers) - 2*floor(applied[0]/(2*powers)))
  let was1 = level*(floor(applied[1]/powers) - 2*floor(applied[1]/(2*powers)))
  let was2 = level*(floor(applied[2]/powers) - 2*floor(applied[2]/(2*powers)))
  let was3 = level*(floor(applied[3]/powers) - 2*floor(applied[3]/(2*powers)))
  if phase eq 0
    let current_even = current
    if abs(current) gt 0
      alter @iinput_even_p[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
      alter @iinput_even_n[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
    end
    let was = was0[0]
    let now = bits0[0]
    if was ne now
      alter @vt00[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was0[1]
    let now = bits0[1]
    if was ne now
      alter @vt01[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was0[2]
    let now = bits0[2]
    if was ne now
      alter @vt02[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was0[3]
    let now = bits0[3]
    if was ne now
      alter @vt03[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was0[4]
    let now = bits0[4]
    if was ne now
      alter @vt04[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was1[0]
    let now = bits1[0]
    if was ne now
      alter @vt10[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was1[1]
    let now = bits1[1]
    if was ne now
      alter @vt11[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was1[2]
    let now = bits1[2]
    if was ne now
      alter @vt12[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was1[3]
    let now = bits1[3]
    if was ne now
      alter @vt13[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was1[4]
    let now = bits1[4]
    if was ne now
      alter @vt14[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
  else
    let current_odd = current
    if abs(current) gt 0
      alter @iinput_odd_p[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
      alter @iinput_odd_n[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
    end
    let was = was2[0]
    let now = bits2[0]
    if was ne now
      alter @vt20[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was2[1]
    let now = bits2[1]
    if was ne now
      alter @vt21[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was2[2]
    let now = bits2[2]
    if was ne now
      alter @vt22[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was2[3]
    let now = bits2[3]
    if was ne now
      alter @vt23[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was2[4]
    let now = bits2[4]
    if was ne now
      alter @vt24[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was3[0]
    let now = bits3[0]
    if was ne now
      alter @vt30[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was3[1]
    let now = bits3[1]
    if was ne now
      alter @vt31[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was3[2]
    let now = bits3[2]
    if was ne now
      alter @vt32[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was3[3]
    let now = bits3[3]
    if was ne now
      alter @vt33[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
    let was = was3[4]
    let now = bits3[4]
    if was ne now
      alter @vt34[pulse] = [ $&was $&now $&change_at 50e-12 50e-12 1 2 ]
    end
  end
  let applied = phase_mask*trial + (1 - phase_mask)*applied

  * go on to the other phase's decision
  let event = event + 1
  let cycle = floor(event/2)
  let phase = event - 2*cycle
  let edge_count = cycle + 1
  let stop_at = first_edge + 1.03e-9 + event*0.8e-9
  let read_at = stop_at - 10e-12
  setplot $run_plot
  if event lt events
    delete all
    stop when time > $&stop_at
    resume
  end
end

* print the trained codes and each flip point in mV, unless a decision was not read
setplot const
if failures gt 0
  echo "offset search: $&failures decisions were not read"
  quit 1
end
let code0 = code[0]
let code1 = code[1]
let code2 = code[2]
let code3 = code[3]
print code0 code1 code2 code3
let flip0_mv = 500*(low[0] + high_bound[0])
let flip1_mv = 500*(low[1] + high_bound[1])
let flip2_mv = 500*(low[2] + high_bound[2])
let flip3_mv = 500*(low[3] + high_bound[3])
print flip0_mv flip1_mv flip2_mv flip3_mv
let band_mv = 1e3*vecmax(high_bound - low)
print band_mv
.endc

.end
