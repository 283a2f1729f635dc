* offset: calibration search and residual offset of the four comparators

.include $ROOT/channel/coupled_coils.sp

* Each comparator has its own trim code and its own differential input (inp less inn),
* so the four searches run side by side, one decision each a transient. The trim gates and
* inputs are plain sources changed by alter between transients, because alterparam needs a
* reset, which parses and expands the netlist again at about the cost of a decision.

* supply of the receiving die
vrx vdd_rx 0 {vdd_rx}
vgnd vss_rx 0 0

* receive coil and termination of each comparator, the other coils loaded
* Each comparator has its own copy of the coil and termination. Comparators that share one
* input network kick back into each other's inputs, and during the search their inputs differ,
* which moved the flip points by up to 3 mV in trials.
Xch0 c0txp c0txn rxp0 rxn0 c0a1p c0a1n c0a2p c0a2n c0ctp c0ctn c0crp c0crn 0 vss_rx coupled_coils
r0txp c0txp 0 50
r0txn c0txn 0 50
r0a1p c0a1p 0 50
r0a1n c0a1n 0 50
r0a2p c0a2p 0 50
r0a2n c0a2n 0 50
r0ctp c0ctp 0 50
r0ctn c0ctn 0 50
r0crp c0crp vss_rx 50
r0crn c0crn vss_rx 50
Xterm0 rxp0 rxn0 vdd_rx vss_rx termination
XCWP0 rxp0 vss_rx cparasitic c=15f
XCWN0 rxn0 vss_rx cparasitic c=15f

Xch1 c1txp c1txn rxp1 rxn1 c1a1p c1a1n c1a2p c1a2n c1ctp c1ctn c1crp c1crn 0 vss_rx coupled_coils
r1txp c1txp 0 50
r1txn c1txn 0 50
r1a1p c1a1p 0 50
r1a1n c1a1n 0 50
r1a2p c1a2p 0 50
r1a2n c1a2n 0 50
r1ctp c1ctp 0 50
r1ctn c1ctn 0 50
r1crp c1crp vss_rx 50
r1crn c1crn vss_rx 50
Xterm1 rxp1 rxn1 vdd_rx vss_rx termination
XCWP1 rxp1 vss_rx cparasitic c=15f
XCWN1 rxn1 vss_rx cparasitic c=15f

Xch2 c2txp c2txn rxp2 rxn2 c2a1p c2a1n c2a2p c2a2n c2ctp c2ctn c2crp c2crn 0 vss_rx coupled_coils
r2txp c2txp 0 50
r2txn c2txn 0 50
r2a1p c2a1p 0 50
r2a1n c2a1n 0 50
r2a2p c2a2p 0 50
r2a2n c2a2n 0 50
r2ctp c2ctp 0 50
r2ctn c2ctn 0 50
r2crp c2crp vss_rx 50
r2crn c2crn vss_rx 50
Xterm2 rxp2 rxn2 vdd_rx vss_rx termination
XCWP2 rxp2 vss_rx cparasitic c=15f
XCWN2 rxn2 vss_rx cparasitic c=15f

Xch3 c3txp c3txn rxp3 rxn3 c3a1p c3a1n c3a2p c3a2n c3ctp c3ctn c3crp c3crn 0 vss_rx coupled_coils
r3txp c3txp 0 50
r3txn c3txn 0 50
r3a1p c3a1p 0 50
r3a1n c3a1n 0 50
r3a2p c3a2p 0 50
r3a2n c3a2n 0 50
r3ctp c3ctp 0 50
r3ctn c3ctn 0 50
r3crp c3crp vss_rx 50
r3crn c3crn vss_rx 50
Xterm3 rxp3 rxn3 vdd_rx vss_rx termination
XCWP3 rxp3 vss_rx cparasitic c=15f
XCWN3 rxn3 vss_rx cparasitic c=15f

* differential input of each comparator, half in series with each leg
* Set comparators take rxp on inp and reset comparators rxn, as in rx_frontend.
vinp0 inp0 rxp0 0
vinn0 rxn0 inn0 0
vinp1 inp1 rxn1 0
vinn1 rxp1 inn1 0
vinp2 inp2 rxp2 0
vinn2 rxn2 inn2 0
vinp3 inp3 rxn3 0
vinn3 rxp3 inn3 0

* trim gates, one source a bit, each set by alter
vt00 t0_0 vss_rx 0
vt01 t0_1 vss_rx 0
vt02 t0_2 vss_rx 0
vt03 t0_3 vss_rx 0
vt04 t0_4 vss_rx 0
vt10 t1_0 vss_rx 0
vt11 t1_1 vss_rx 0
vt12 t1_2 vss_rx 0
vt13 t1_3 vss_rx 0
vt14 t1_4 vss_rx 0
vt20 t2_0 vss_rx 0
vt21 t2_1 vss_rx 0
vt22 t2_2 vss_rx 0
vt23 t2_3 vss_rx 0
vt24 t2_4 vss_rx 0
vt30 t3_0 vss_rx 0
vt31 t3_1 vss_rx 0
vt32 t3_2 vss_rx 0
vt33 t3_3 vss_rx 0
vt34 t3_4 vss_rx 0

* comparator clocks, one rising edge
* Both clocks start low, so every transient begins from the precharged state of its own
* operating point. They rise together, since each comparator has its own input network,
* and stay high to the end.
* The two clock buffers have a bench supply of their own at vdd, which equals vdd_rx at every
* corner of the locked set, so the comparators' supply carries only the comparators.
vclock vdd_clock 0 {vdd}
vcke cke 0 pulse(0 {vdd} 20p 40p 40p 4n 8n)
vcko cko 0 pulse(0 {vdd} 20p 40p 40p 4n 8n)
xcke ck_even cke vdd_clock vss_rx sg13g2_buf_8
xcko ck_odd cko vdd_clock vss_rx sg13g2_buf_8
XCWE ck_even vss_rx cparasitic c=15f
XCWO ck_odd vss_rx cparasitic c=15f

* comparators at threshold code 0, inputs wired as in rx_frontend
Xcmp0 inp0 inn0 ck_even t0_0 t0_1 t0_2 t0_3 t0_4 vss_rx vss_rx vss_rx vss_rx vss_rx
+ set_even miss0 dec0 vdd_rx vss_rx strongarm
Xcmp1 inp1 inn1 ck_even t1_0 t1_1 t1_2 t1_3 t1_4 vss_rx vss_rx vss_rx vss_rx vss_rx
+ reset_even miss1 dec1 vdd_rx vss_rx strongarm
Xcmp2 inp2 inn2 ck_odd t2_0 t2_1 t2_2 t2_3 t2_4 vss_rx vss_rx vss_rx vss_rx vss_rx
+ set_odd miss2 dec2 vdd_rx vss_rx strongarm
Xcmp3 inp3 inn3 ck_odd t3_0 t3_1 t3_2 t3_3 t3_4 vss_rx vss_rx vss_rx vss_rx vss_rx
+ reset_odd miss3 dec3 vdd_rx vss_rx strongarm

* next stages and wiring, as in rx_frontend and the deserialiser mux
Xlatch set_even set_odd reset_even reset_odd ck_even ck_odd nrz vdd_rx vss_rx nrz_latch
XCW3 set_even vss_rx cparasitic c=6f
XCW4 set_odd vss_rx cparasitic c=6f
XCW5 reset_even vss_rx cparasitic c=6f
XCW6 reset_odd vss_rx cparasitic c=6f
XCW7 miss0 vss_rx cparasitic c=1f
XCW8 miss1 vss_rx cparasitic c=1f
XCW9 miss2 vss_rx cparasitic c=1f
XCW10 miss3 vss_rx cparasitic c=1f
XCW11 dec0 vss_rx cparasitic c=5f
XCW12 dec1 vss_rx cparasitic c=5f
XCW13 dec2 vss_rx cparasitic c=5f
XCW14 dec3 vss_rx cparasitic c=5f
XCWZ nrz vss_rx cparasitic c=7.5f

* decisions read by the search
.save v(vdd_rx) v(set_even) v(reset_even) v(set_odd) v(reset_odd)

* Go straight to gmin stepping at each operating point. Plain Newton never converges from
* the precharged start and spent 100 iterations before the stepping began.
.option noopiter

.control
set num_threads=1

* search state
* Vectors made in the const plot outlive each transient's own plot.
setplot const
let level = @vrx[dc]
let half = level/2
let run_stop = 0.87e-9
let read_at = 0.82e-9
let powers = 2^vector(5)
let step = 0
let weight = 8
let code = vector(4)*0
let trial = vector(4)*0
let input = vector(4)*0
let said = vector(4)*0
let polarity = vector(4)*0
let low = vector(4)*0 - 0.016
let high_bound = vector(4)*0 + 0.016
let failures = 0

* eleven decisions: the sign, four magnitude bits, then six bisections of the input
* A comparator says 1 when its outp is above half the supply at read_at, which leaves a
* decision near the flip point 800 ps after its clock edge to resolve (up to 680 ps were
* seen at slow). Keep the 10 ps step, because a 20 ps one moved a flip point at fast by
* over 0.75 mV, enough to change a trim bit.
repeat 11

  * pick the trims and inputs of this decision
  if step gt 0
    if step lt 5
      let trial = code + weight
    else
      let trial = code
      let input = (low + high_bound)/2
    end
  end

  * apply the trim bits and split each input between its two legs
  let bits0 = floor(trial[0]/powers) - 2*floor(trial[0]/(2*powers))
  let bits1 = floor(trial[1]/powers) - 2*floor(trial[1]/(2*powers))
  let bits2 = floor(trial[2]/powers) - 2*floor(trial[2]/(2*powers))
  let bits3 = floor(trial[3]/powers) - 2*floor(trial[3]/(2*powers))
  alter vt00 dc = level*bits0[0]
  alter vt01 dc = level*bits0[1]
  alter vt02 dc = level*bits0[2]
  alter vt03 dc = level*bits0[3]
  alter vt04 dc = level*bits0[4]
  alter vt10 dc = level*bits1[0]
  alter vt11 dc = level*bits1[1]
  alter vt12 dc = level*bits1[2]
  alter vt13 dc = level*bits1[3]
  alter vt14 dc = level*bits1[4]
  alter vt20 dc = level*bits2[0]
  alter vt21 dc = level*bits2[1]
  alter vt22 dc = level*bits2[2]
  alter vt23 dc = level*bits2[3]
  alter vt24 dc = level*bits2[4]
  alter vt30 dc = level*bits3[0]
  alter vt31 dc = level*bits3[1]
  alter vt32 dc = level*bits3[2]
  alter vt33 dc = level*bits3[3]
  alter vt34 dc = level*bits3[4]
  alter vinp0 dc = input[0]/2
  alter vinn0 dc = input[0]/2
  alter vinp1 dc = input[1]/2
  alter vinn1 dc = input[1]/2
  alter vinp2 dc = input[2]/2
  alter vinn2 dc = input[2]/2
  alter vinp3 dc = input[3]/2
  alter vinn3 dc = input[3]/2

  * decide
  * A meas that fails leaves its old vector, so each decision starts from -1 and a step
  * that ends with one still there counts as a failure.
  let said = vector(4)*0 - 1
  tran 10p $&run_stop
  meas tran high0 find v(set_even) at=$&read_at
  meas tran high1 find v(reset_even) at=$&read_at
  meas tran high2 find v(set_odd) at=$&read_at
  meas tran high3 find v(reset_odd) at=$&read_at
  let said[0] = high0 gt half
  let said[1] = high1 gt half
  let said[2] = high2 gt half
  let said[3] = high3 gt half
  setplot const
  destroy all
  let failures = failures + (vecmin(said) lt 0)

  * sign bit subtracts when the comparator said 1 with every trim at zero
  if step eq 0
    let polarity = said
    let code = 16*polarity
    echo "calibration_step1 $&polarity"
  end

  * keep a magnitude bit while the decision keeps the first polarity
  if step gt 0
    if step lt 5
      let code = code + weight*(said eq polarity)
      echo "calibration_bit $&weight $&code"
      let weight = weight/2
    end
  end

  * narrow each flip point from the side that the decision rules out
  if step gt 4
    let high_bound = said*input + (1 - said)*high_bound
    let low = (1 - said)*input + said*low
  end

  let step = step + 1
end

* print the trained codes and each flip point in mV, unless a decision was not read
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
.endc

.end
