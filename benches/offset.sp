* offset: calibration search and residual offset of the four comparators of one front end

* Each run is one mismatch sample on the merged front end, where a transistor takes one draw of the
* kit's 4 nm width deviation for all its fingers rather than one a finger, so width mismatch is
* understated by about the square root of the finger count. On the input pair (4 fingers) that is a
* width term of 0.09 mV against 0.19 mV at an Id/gm of 0.2 V, which moves the offset sigma by under
* 0.01 mV.

.include $ROOT/benches/offset_front_end.sp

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
let cycles = 15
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

repeat 30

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
    let input_mv = 1e3*readout[2]
    echo "calibration_sign $&phase $&polarity"
    echo "input_at_zero_mv $&phase $&input_mv"
  end

  * keep a magnitude bit while the decision keeps the first polarity
  if cycle gt 0
    if cycle lt 5
      let weight = 2^(4 - cycle)
      let kept = phase_mask*(said eq polarity)
      let code = code + weight*kept
      echo "calibration_bit $&weight $&code"
    end
  end

  * narrow both flip points of the phase from the side that the decision rules out
  * Each bisection starts from the whole span at the trained code and takes no bound from the
  * search, because code 0x10 is never tried there and can flip far from code 0x00.
  * A comparator's own input is side times v(rx_p) - v(rx_n) as read at its edge. That can
  * land outside its interval, so a bound only ever moves inwards, and the other comparator's
  * kickback can leave the two bounds crossed by up to about a mV.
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
let low0_mv = 1e3*low[0]
let low1_mv = 1e3*low[1]
let low2_mv = 1e3*low[2]
let low3_mv = 1e3*low[3]
let high0_mv = 1e3*high_bound[0]
let high1_mv = 1e3*high_bound[1]
let high2_mv = 1e3*high_bound[2]
let high3_mv = 1e3*high_bound[3]
print low0_mv low1_mv low2_mv low3_mv
print high0_mv high1_mv high2_mv high3_mv
let band_mv = 1e3*vecmax(abs(high_bound - low))
print band_mv
.endc

.end
