* trim_reach: flip points of the four comparators of one front end at trim 0, +15 and -15

.include $ROOT/benches/offset_front_end.sp

.control
set num_threads=1

* search state
* Flip points are kept in each comparator's own input, side times v(rx_p) - v(rx_n). In pass 1
* the set comparators sit at +15 and the reset ones at -15, and in pass 2 the other way round,
* so that all four flip near one level of v(rx_p) - v(rx_n) and the two phases' test levels stay
* close. A step between the phases' levels lands in the other phase's decision 0.25 ns after
* its edge.
setplot const
let level = @vrx[dc]
let half = level/2
let span_zero = 0.064
let span_far = 0.224
let span_near = 0.032
let zero_cycles = 14
let trim_cycles = 16
let first_end = zero_cycles
let second_end = zero_cycles + trim_cycles
let cycles = zero_cycles + 2*trim_cycles
let events = 2*cycles
let run_stop = 2e-9 + events*0.8e-9
let side = vector(4)*0 + 1
let side[1] = -1
let side[3] = -1
let plus_first = vector(4)*0 + 1
let plus_first[1] = 0
let plus_first[3] = 0
let low = vector(4)*0 - span_zero
let high_bound = vector(4)*0 + span_zero
let zero_low = vector(4)*0
let zero_high = vector(4)*0
let plus_low = vector(4)*0
let plus_high = vector(4)*0
let minus_low = vector(4)*0
let minus_high = vector(4)*0
let said = vector(4)*0
let seen = vector(4)*0
let own = vector(4)*0
let upper = vector(4)*0
let lower = vector(4)*0
let phase_mask = vector(4)*0
let plus_mask = vector(4)*0
let readout = vector(3)*0
let gain = 11
let current = 0
let current_even = 0
let current_odd = 0
let failures = 0
let event = 0
let cycle = 0
let phase = 0
let pass = 0
let last_of_pass = 0
let skip = 0
let edge_count = 1
let first_edge = 0
let stop_at = 0.9e-9
let read_at = 0
let change_at = 0
let target = 0
let width_set = 0
let width_reset = 0

* find the first ck_even edge, then stand still after each phase's decision
* Every stop lies 1.03 ns after the edge of the phase that it reads, as in the offset bench.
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

repeat 92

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

  * refine the input per unit of test current
  if abs(current) gt 0.2e-3
    let gain = readout[2]/current
  end

  * drop the odd decision that the even phase's jump to a new pass landed in
  let pass = (cycle ge first_end) + (cycle ge second_end)
  let last_of_pass = (cycle eq (first_end - 1)) + (cycle eq (second_end - 1))
  let skip = (phase eq 1)*last_of_pass

  * narrow the phase's flip points from the side that the decision rules out
  * A bound only ever moves inwards, so one that never moved marks a flip point outside the search.
  * The other comparators' kickback moves a flip point by a mV or two with their decisions, and the
  * bounds can cross by that much.
  if skip eq 0
    let upper = phase_mask*said*own + (1 - phase_mask*said)*high_bound
    let lower = phase_mask*(1 - said)*own + (1 - phase_mask*(1 - said))*low
    let high_bound = (upper + high_bound - abs(upper - high_bound))/2
    let low = (lower + low + abs(lower - low))/2
  end

  * keep the pass's flip points and open the next pass's search
  * At +15 the flip point moves down from its trim-0 place and at -15 up, so each search reaches
  * far on that side and a little way on the other.
  if last_of_pass + (cycle eq (cycles - 1)) gt 0
    if pass eq 0
      let zero_low = phase_mask*low + (1 - phase_mask)*zero_low
      let zero_high = phase_mask*high_bound + (1 - phase_mask)*zero_high
      let plus_mask = plus_first
    end
    if pass eq 1
      let plus_low = phase_mask*plus_first*low + (1 - phase_mask*plus_first)*plus_low
      let plus_high = phase_mask*plus_first*high_bound + (1 - phase_mask*plus_first)*plus_high
      let minus_low = phase_mask*(1 - plus_first)*low + (1 - phase_mask*(1 - plus_first))*minus_low
      let minus_high = phase_mask*(1 - plus_first)*high_bound + (1 - phase_mask*(1 - plus_first))*minus_high
      let plus_mask = 1 - plus_first
    end
    if pass eq 2
      let plus_low = phase_mask*(1 - plus_first)*low + (1 - phase_mask*(1 - plus_first))*plus_low
      let plus_high = phase_mask*(1 - plus_first)*high_bound + (1 - phase_mask*(1 - plus_first))*plus_high
      let minus_low = phase_mask*plus_first*low + (1 - phase_mask*plus_first)*minus_low
      let minus_high = phase_mask*plus_first*high_bound + (1 - phase_mask*plus_first)*minus_high
    end
    let low = phase_mask*(plus_mask*(-span_far) + (1 - plus_mask)*(-span_near)) + (1 - phase_mask)*low
    let high_bound = phase_mask*(plus_mask*span_near + (1 - plus_mask)*span_far) + (1 - phase_mask)*high_bound
  end

  * next input level, the middle of the wider interval of the phase's two comparators
  * The set comparator's interval lies the same way round on v(rx_p) - v(rx_n), the reset
  * one's mirrored.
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
  let current = target/gain

  * apply the new level and, at a pass change, the trims, each with a real edge just after this stop
  * Pass 1 sets the magnitude bits of all four and the sign of comparators 1 and 3, and pass 2
  * moves only the signs.
  let change_at = stop_at + 20e-12
  if phase eq 0
    let current_even = current
    if abs(current) gt 0
      alter @iinput_even_p[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
      alter @iinput_even_n[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
    end
    if cycle eq (first_end - 1)
      alter @vt00[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt01[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt02[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt03[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt10[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt11[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt12[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt13[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt14[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
    end
    if cycle eq (second_end - 1)
      alter @vt04[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt14[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
    end
  else
    let current_odd = current
    if abs(current) gt 0
      alter @iinput_odd_p[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
      alter @iinput_odd_n[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
    end
    if cycle eq (first_end - 1)
      alter @vt20[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt21[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt22[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt23[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt30[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt31[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt32[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt33[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt34[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
    end
    if cycle eq (second_end - 1)
      alter @vt24[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      alter @vt34[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
    end
  end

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

* print each comparator's bounds at each trim in mV, unless a decision was not read
setplot const
if failures gt 0
  echo "trim reach search: $&failures decisions were not read"
  quit 1
end
let zero0_low_mv = 1e3*zero_low[0]
let zero1_low_mv = 1e3*zero_low[1]
let zero2_low_mv = 1e3*zero_low[2]
let zero3_low_mv = 1e3*zero_low[3]
let zero0_high_mv = 1e3*zero_high[0]
let zero1_high_mv = 1e3*zero_high[1]
let zero2_high_mv = 1e3*zero_high[2]
let zero3_high_mv = 1e3*zero_high[3]
print zero0_low_mv zero1_low_mv zero2_low_mv zero3_low_mv
print zero0_high_mv zero1_high_mv zero2_high_mv zero3_high_mv
let plus0_low_mv = 1e3*plus_low[0]
let plus1_low_mv = 1e3*plus_low[1]
let plus2_low_mv = 1e3*plus_low[2]
let plus3_low_mv = 1e3*plus_low[3]
let plus0_high_mv = 1e3*plus_high[0]
let plus1_high_mv = 1e3*plus_high[1]
let plus2_high_mv = 1e3*plus_high[2]
let plus3_high_mv = 1e3*plus_high[3]
print plus0_low_mv plus1_low_mv plus2_low_mv plus3_low_mv
print plus0_high_mv plus1_high_mv plus2_high_mv plus3_high_mv
let minus0_low_mv = 1e3*minus_low[0]
let minus1_low_mv = 1e3*minus_low[1]
let minus2_low_mv = 1e3*minus_low[2]
let minus3_low_mv = 1e3*minus_low[3]
let minus0_high_mv = 1e3*minus_high[0]
let minus1_high_mv = 1e3*minus_high[1]
let minus2_high_mv = 1e3*minus_high[2]
let minus3_high_mv = 1e3*minus_high[3]
print minus0_low_mv minus1_low_mv minus2_low_mv minus3_low_mv
print minus0_high_mv minus1_high_mv minus2_high_mv minus3_high_mv
let span_zero_mv = 1e3*span_zero
let span_far_mv = 1e3*span_far
let span_near_mv = 1e3*span_near
print span_zero_mv span_far_mv span_near_mv
.endc

.end
