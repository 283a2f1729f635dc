* sign_jump: flip points of the four comparators of one front end at trim codes 0x00 and 0x10

.include $ROOT/benches/offset_front_end.sp

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the offset bench does.
optran 0 0 0 50p 48n 0

* search state
* Both codes are zero trim, so each comparator should flip at one input at both. Flip points
* are kept in each comparator's own input, side times v(rx_p) - v(rx_n). Passes 1 and 2 find
* the set comparators' flip points at 0x00 and 0x10 while the reset ones sit at 0x0F, and
* passes 3 and 4 swap the roles. The partner of each phase then flips 30 mV or more away and
* decides the same way every period, as in the lane, and its kickback is alike at both codes.
* Two comparators near their flip points in one aperture left bounds crossed by up to 2 mV.
setplot const
let level = @vrx[dc]
let half = level/2
let span = 0.016
let pass_cycles = 8
let passes = 4
let cycles = passes*pass_cycles
let events = 2*cycles
let run_stop = 2e-9 + events*0.8e-9
let side = vector(4)*0 + 1
let side[1] = -1
let side[3] = -1
let set_mask = vector(4)*0
let set_mask[0] = 1
let set_mask[2] = 1
let measured = set_mask
let low = vector(4)*0 - span
let high_bound = vector(4)*0 + span
let zero_low = vector(4)*0
let zero_high = vector(4)*0
let sign_low = vector(4)*0
let sign_high = vector(4)*0
let said = vector(4)*0
let seen = vector(4)*0
let own = vector(4)*0
let upper = vector(4)*0
let lower = vector(4)*0
let phase_mask = vector(4)*0
let mask = vector(4)*0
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
let pass_start = 0
let pass_last = 0
let skip = 0
let edge_count = 1
let first_edge = 0
let stop_at = 0.9e-9
let read_at = 0
let change_at = 0
let target = 0

* reset comparators start at 0x0F
alter @vt10[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt11[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt12[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt13[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt30[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt31[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt32[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]
alter @vt33[pulse] = [ $&level $&level 0 50e-12 50e-12 1 2 ]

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

repeat 64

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

  * drop the decisions that the other phase's trim change landed in
  * Each phase changes its trims at its own stop, 0.25 ns after the other phase's edge.
  let pass = floor(cycle/pass_cycles)
  let pass_start = (cycle eq pass*pass_cycles)*(pass gt 0)
  let pass_last = (cycle eq ((pass + 1)*pass_cycles - 1))*(pass lt (passes - 1))
  let skip = (phase eq 1)*pass_last + (phase eq 0)*pass_start

  * narrow the measured flip point of the phase from the side that the decision rules out
  * A bound only ever moves inwards.
  let mask = phase_mask*measured
  if skip eq 0
    let upper = mask*said*own + (1 - mask*said)*high_bound
    let lower = mask*(1 - said)*own + (1 - mask*(1 - said))*low
    let high_bound = (upper + high_bound - abs(upper - high_bound))/2
    let low = (lower + low + abs(lower - low))/2
  end

  * keep the pass's flip points and open the next pass's search
  if pass_last + (cycle eq (cycles - 1)) gt 0
    if (pass eq 0) + (pass eq 2) gt 0
      let zero_low = mask*low + (1 - mask)*zero_low
      let zero_high = mask*high_bound + (1 - mask)*zero_high
    else
      let sign_low = mask*low + (1 - mask)*sign_low
      let sign_high = mask*high_bound + (1 - mask)*sign_high
    end
    let low = phase_mask*(-span) + (1 - phase_mask)*low
    let high_bound = phase_mask*span + (1 - phase_mask)*high_bound
  end

  * next input level, the middle of the measured comparator's interval
  * The set comparator's interval lies the same way round on v(rx_p) - v(rx_n), the reset
  * one's mirrored.
  let next_measured = measured
  if pass_last gt 0
    if pass eq 1
      let next_measured = 1 - set_mask
    end
  end
  if phase eq 0
    let target = (low[0] + high_bound[0])/2
    if next_measured[1] gt 0
      let target = -(low[1] + high_bound[1])/2
    end
  else
    let target = (low[2] + high_bound[2])/2
    if next_measured[3] gt 0
      let target = -(low[3] + high_bound[3])/2
    end
  end
  let current = target/gain

  * apply the new level and, at a pass change, the phase's trims, each with a real edge
  * Pass 2 sets the sign bit of the set comparators, pass 3 moves them to 0x0F and the reset
  * ones to 0x00, and pass 4 sets the sign bit of the reset comparators.
  let change_at = stop_at + 20e-12
  if phase eq 0
    let current_even = current
    if abs(current) gt 0
      alter @iinput_even_p[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
      alter @iinput_even_n[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
    end
    if pass_last gt 0
      if pass eq 0
        alter @vt04[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      end
      if pass eq 1
        alter @vt04[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt00[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt01[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt02[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt03[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt10[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt11[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt12[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt13[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
      end
      if pass eq 2
        alter @vt14[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      end
    end
  else
    let current_odd = current
    if abs(current) gt 0
      alter @iinput_odd_p[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
      alter @iinput_odd_n[pulse] = [ 0 $&current $&change_at 100e-12 100e-12 700e-12 2 ]
    end
    if pass_last gt 0
      if pass eq 0
        alter @vt24[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      end
      if pass eq 1
        alter @vt24[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt20[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt21[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt22[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt23[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
        alter @vt30[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt31[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt32[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
        alter @vt33[pulse] = [ $&level 0 $&change_at 50e-12 50e-12 1 2 ]
      end
      if pass eq 2
        alter @vt34[pulse] = [ 0 $&level $&change_at 50e-12 50e-12 1 2 ]
      end
    end
    if pass_last gt 0
      if pass eq 1
        let measured = 1 - set_mask
      end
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

* print each comparator's bounds at each code in mV, unless a decision was not read
setplot const
if failures gt 0
  echo "sign jump search: $&failures decisions were not read"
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
let sign0_low_mv = 1e3*sign_low[0]
let sign1_low_mv = 1e3*sign_low[1]
let sign2_low_mv = 1e3*sign_low[2]
let sign3_low_mv = 1e3*sign_low[3]
let sign0_high_mv = 1e3*sign_high[0]
let sign1_high_mv = 1e3*sign_high[1]
let sign2_high_mv = 1e3*sign_high[2]
let sign3_high_mv = 1e3*sign_high[3]
print sign0_low_mv sign1_low_mv sign2_low_mv sign3_low_mv
print sign0_high_mv sign1_high_mv sign2_high_mv sign3_high_mv
let span_mv = 1e3*span
print span_mv
.endc

.end
