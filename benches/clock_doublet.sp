* clock_doublet: forwarded clock path at one corner, and the receiver on slow and fast transmitter doublets
.include $ROOT/benches/package.sp
.include $ROOT/channel/coupled_coils.sp
.include $ROOT/blocks/strobe_line.sp

* transmitting die supply
Vtx board_vdd 0 {vdd}
Xpackage board_vdd 0 vdd vss die_package
Xdecoupling vdd vss decoupling

* receiving die supply
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* receiver supply sense
Vck vdd_ck vdd_rx 0

* 625 MHz clock through a pad, 20 cycles after 3.4 ns of start-up
vclk clksrc 0 pulse(0 {vdd} 3.4n 30p 30p 770p 1.6n)
rclk clksrc board_clk 50
Xpad_clk board_clk pin_clk vss signal_pad
xclk clk pin_clk vdd vss sg13g2_buf_2

* clock transmitter, short on-time at full strength
Xpg clk up dn vdd vss clock_pulse_generator
Xhb up dn coilp coiln vdd vss clock_hbridge

* channel
* The data and aggressor transmit coils are tied to vss, as their idle bridges' low sides hold them
* (idle bridges in their place moved the model bench's sampling times by under 0.05 ps). The data
* receive coil sits on its own termination.
Xch vss vss rrxp rrxn vss vss vss vss coilp coiln ckp ckn vss vss_rx coupled_coils
Xdterm rrxp rrxn vdd_rx vss_rx termination

* clock termination and receiver
Xterm ckp ckn vdd_rx vss_rx termination
Xrx ckp ckn ck vdd_ck vss_rx clock_receiver

* strobe line at code 32 into the clock buffers, as in the lane
* The comparators and the deserialiser behind the buffers are stood in for by their clock input
* loads, two StrongARMs of about 15 fF on each of ck_even and ck_odd and 5 fF of flip-flop clock
* inputs on each phase, because their devices would cost more than the path under test.
Xline ck vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx
+ ck_strobe vdd_rx vss_rx strobe_line
Xbuf ck_strobe ck_even ck_odd ck0 ck90 ck180 ck270 vdd_rx vss_rx clock_buffers
XCE ck_even vss_rx cparasitic c=30f
XCO ck_odd vss_rx cparasitic c=30f
XC0 ck0 vss_rx cparasitic c=5f
XC90 ck90 vss_rx cparasitic c=5f
XC180 ck180 vss_rx cparasitic c=5f
XC270 ck270 vss_rx cparasitic c=5f

* slow and fast transmitters
* ngspice runs one process corner a deck, so the doublets of the slow and of the fast transmitter
* reach a receiver of their own each as bench doublets through two rppd legs like the termination's,
* alternating in sign every half period from 3.4 ns. Each is a raised-cosine main lobe followed by a
* raised-cosine return lobe, with the main lobe's peak and half-height width and the return lobe's
* ratio and half-height width of this bench's own received doublet at that corner (main_lobe_mv,
* main_lobe_width_ps, return_lobe_ratio and return_lobe_width_ps).
.param lobe_slow=122.4m width_slow=128.8p ratio_slow=0.362 back_slow=150.8p
.param lobe_fast=167.7m width_fast=121.9p ratio_fast=0.143 back_fast=221p
.func phase() {time - 3.4n - 0.8n*floor((time - 3.4n)/0.8n)}
.func polarity() {1 - 2*(floor((time - 3.4n)/0.8n) - 2*floor((time - 3.4n)/1.6n))}
.func doublet(x, lobe, width, ratio, back) {x < 2*width ? lobe*(1 - cos(pi*x/width))/2 :
+ x < 2*width + 2*back ? -ratio*lobe*(1 - cos(pi*(x - 2*width)/back))/2 : 0}
bslow dslow vss_rx v = time < 3.4n ? 0 : polarity()*doublet(phase(), lobe_slow, width_slow, ratio_slow, back_slow)
bslowp slowp vss_rx v = v(vdd_rx, vss_rx)/2 + v(dslow, vss_rx)/2
bslown slown vss_rx v = v(vdd_rx, vss_rx)/2 - v(dslow, vss_rx)/2
XRslowp slowp ckp_slow vss_rx rppd w=4u l=1.6u b=0
XRslown slown ckn_slow vss_rx rppd w=4u l=1.6u b=0
Xrx_slow ckp_slow ckn_slow ck_slow vdd_rx vss_rx clock_receiver
bfast dfast vss_rx v = time < 3.4n ? 0 : polarity()*doublet(phase(), lobe_fast, width_fast, ratio_fast, back_fast)
bfastp fastp vss_rx v = v(vdd_rx, vss_rx)/2 + v(dfast, vss_rx)/2
bfastn fastn vss_rx v = v(vdd_rx, vss_rx)/2 - v(dfast, vss_rx)/2
XRfastp fastp ckp_fast vss_rx rppd w=4u l=1.6u b=0
XRfastn fastn ckn_fast vss_rx rppd w=4u l=1.6u b=0
Xrx_fast ckp_fast ckn_fast ck_fast vdd_rx vss_rx clock_receiver

* strobe line input and its wire (about 50 um) on the bench-doublet receivers
XCK_slow ck_slow vss_rx cparasitic c=17.5f
XCK_fast ck_fast vss_rx cparasitic c=17.5f

* threshold probe
* A second receiver gets bench doublets whose main lobe steps up by 8 mV every
* clock period, from 10 mV at 3.4 ns. The lobe at its pins in the first step from
* which its output follows every lobe gives the smallest lobe the receiver takes.
* The doublets come through two rppd legs like the termination's.
vshape shape vss_rx pwl(0 0 3.4n 0 3.5n 1 3.6n 0 3.7n -0.3 4.05n 0 4.2n 0 4.3n -1 4.4n 0 4.5n 0.3 4.85n 0 5n 0) r=3.4n
bprobe probe vss_rx v = v(shape, vss_rx)*(10m + 8m*floor(max(time-3.4n, 0)/1.6n))
bprobep probep vss_rx v = v(vdd_rx, vss_rx)/2 + v(probe, vss_rx)/2
bproben proben vss_rx v = v(vdd_rx, vss_rx)/2 - v(probe, vss_rx)/2
XRprobep probep ckp2 vss_rx rppd w=4u l=1.6u b=0
XRproben proben ckn2 vss_rx rppd w=4u l=1.6u b=0
Xrx2 ckp2 ckn2 ck2 vdd_rx vss_rx clock_receiver
XCK2 ck2 vss_rx cparasitic c=17.5f

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0
tran 10p 36n 0 10p
rusage all

* receiver power over whole clock cycles
let receiver_draw = -i(vck)*v(vdd_ck)
meas tran receiver_power_w avg receiver_draw from=6.6n to=35.4n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(ckp) v(ckn) v(ck) v(ckp2) v(ckn2) v(ck2) v(ck_even) v(ck_odd) v(ckp_slow) v(ckn_slow) v(ck_slow) v(ckp_fast) v(ckn_fast) v(ck_fast) v(vdd_rx) v(vss_rx)
.endc

.end
