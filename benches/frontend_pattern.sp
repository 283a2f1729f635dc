* frontend_pattern: isolated 010 and 101 through transmitter, channel and receiver front end
.include $ROOT/benches/package.sp
.include $ROOT/channel/coupled_coils.sp
.include $ROOT/blocks/rx_frontend.sp
.include $ROOT/blocks/pulse_generator.sp
.include $ROOT/blocks/hbridge.sp
.include $ROOT/blocks/termination.sp
.include $ROOT/blocks/clock_buffers.sp
.include $ROOT/blocks/deserialiser.sp
.include $ROOT/blocks/decoupling.sp

* strobe placement
* tstrobe is the delay from a data edge at the bench source to the matching edge of the receive
* clock source, ahead of its kit buffer and clock_buffers. The transmitter latency moves by about
* 300 ps over the corners, more than the lobe is wide, so each corner gets its own value, picked by
* its receive supply. At typical and fast it puts the ck_even or ck_odd edge about 40 ps ahead of
* the half-height centre of the main lobe (strobe_after_lobe_centre_ps), so the StrongARM's
* aperture, 50 and 35 ps after its edge, lies within 10 ps of the centre. The slow lobe is not flat
* and its half-height centre moves with the strobe, so there the aperture, 65 ps after the edge, is
* put within 10 ps of where the pattern's smallest lobe is largest (best_strobe_shift_ps).
.param ui=800p t0=2n
.param tstrobe={vdd_rx < 1.17 ? 296e-12 : vdd_rx > 1.23 ? 200e-12 : 239e-12}

* transmitting die supply
Vtx board_vdd 0 {vdd}
Xpackage board_vdd 0 vdd vss die_package
Xdecoupling vdd vss decoupling

* receiving die supply
Vrx board_vdd_rx 0 {vdd_rx}
Xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
Xdecoupling_rx vdd_rx vss_rx decoupling

* termination supply sense
Vfe vdd_fe vdd_rx 0

* serial data, bits 0 to 65 starting at t0
* Isolated ones sit at bits 6, 11, 16 and 21 and isolated zeros at 32, 37, 42 and 47,
* so each of 010 and 101 lands twice on an even and twice on an odd bit. Bits 56 to 61 alternate.
vdata data vss pwl(
+ 0 0 6.78n 0 6.82n {vdd} 7.58n {vdd} 7.62n 0 10.78n 0 10.82n {vdd} 11.58n {vdd} 11.62n 0
+ 14.78n 0 14.82n {vdd} 15.58n {vdd} 15.62n 0 18.78n 0 18.82n {vdd} 19.58n {vdd} 19.62n 0
+ 22.78n 0 22.82n {vdd} 27.58n {vdd} 27.62n 0 28.38n 0 28.42n {vdd} 31.58n {vdd} 31.62n 0
+ 32.38n 0 32.42n {vdd} 35.58n {vdd} 35.62n 0 36.38n 0 36.42n {vdd} 39.58n {vdd} 39.62n 0
+ 40.38n 0 40.42n {vdd} 43.58n {vdd} 43.62n 0 46.78n 0 46.82n {vdd} 47.58n {vdd} 47.62n 0
+ 48.38n 0 48.42n {vdd} 49.18n {vdd} 49.22n 0 49.98n 0 50.02n {vdd} 50.78n {vdd} 50.82n 0)

* data through a kit buffer
* The data stand in for the serialiser on the same die, so they are referred to vss and need no pad.
xdata din data vdd vss sg13g2_buf_2

* transmitter at width code 1 and strength code 7
Xpg din vdd vss up dn vdd vss pulse_generator
Xhb up dn vdd vdd vdd coilp coiln vdd vss hbridge

* channel
* The aggressor and clock transmit coils are tied to vss, as their idle bridges' low sides hold them
* (idle bridges in their place moved the model bench's lobes by under 0.05 mV). The clock receive
* coil sits on its own termination.
Xch coilp coiln rxp rxn vss vss vss vss vss vss ckrp ckrn vss vss_rx coupled_coils
Xckterm ckrp ckrn vdd_rx vss_rx termination

* comparator and deserialiser clocks
* A 625 MHz clock through a kit buffer and clock_buffers, as the strobe line drives them in the lane,
* so ck_even and ck_odd are complementary and the deserialiser gets its four phases. The source stays
* low until the first strobe, so ck_even is low and ck_odd high at the operating point.
vck cksrc vss_rx pulse(0 {vdd_rx} {t0+tstrobe-20p} 40p 40p {ui-40p} {2*ui})
xck ck cksrc vdd_rx vss_rx sg13g2_buf_4
Xbuf ck ck_even ck_odd ck0 ck90 ck180 ck270 vdd_rx vss_rx clock_buffers

* threshold code of the corner
* Each corner takes the code nearest 0.45 of its lobe_at_aperture_mv, as the lane bench sets it
* against its lobe, at the comparator's measured step (3.6 mV a code at slow, 4.8 mV at typical and
* 5.7 mV at fast) and not under the 20 mV floor. Lobes of 51.8, 82.8 and 122.4 mV gave 6, 8 and 10.
.param threshold={vdd_rx < 1.17 ? 6 : vdd_rx > 1.23 ? 10 : 8}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vthr0 thr0 vss_rx {vdd_rx*bit(threshold, 0)}
vthr1 thr1 vss_rx {vdd_rx*bit(threshold, 1)}
vthr2 thr2 vss_rx {vdd_rx*bit(threshold, 2)}
vthr3 thr3 vss_rx {vdd_rx*bit(threshold, 3)}
vthr4 thr4 vss_rx {vdd_rx*bit(threshold, 4)}

* receiver front end, trims at zero
Xfe rxp rxn ck_even ck_odd
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ vss_rx vss_rx vss_rx vss_rx vss_rx
+ thr0 thr1 thr2 thr3 thr4
+ nrz dec0 dec1 dec2 dec3 vdd_fe vdd_rx vdd_rx vss_rx rx_frontend

* deserialiser on nrz, calibration mux passing nrz, and its wire (about 50 um)
* Give the nodes of its clocked-inverter flip-flops a DC path, so the operating point converges.
.option rshunt=1e12
XCWN nrz vss_rx cparasitic c=7.5f
* The set/reset latch has no reset; it starts low rather than balanced halfway.
.nodeset v(nrz)=0
Xdes nrz dec0 dec1 dec2 dec3 vss_rx vss_rx vss_rx ck0 ck90 ck180 ck270 q0 q1 q2 q3 ck_nibble vdd_rx vss_rx deserialiser

* 4:8 stage inputs and clock wire
XCQ0 q0 vss_rx cparasitic c=3f
XCQ1 q1 vss_rx cparasitic c=3f
XCQ2 q2 vss_rx cparasitic c=3f
XCQ3 q3 vss_rx cparasitic c=3f
XCNB ck_nibble vss_rx cparasitic c=10f

.control
set num_threads=1
* Start from a 48 ns transient with every source held, as the lane and the model bench do, and
* print at 10 ps or more. ngspice's first time step is a hundredth of the print step, and first
* steps of 10 fs stopped packaged decks with "timestep too small" at the supply bond.
optran 0 0 0 50p 48n 0
tran 10p 55.6n 0 10p

* measure the termination bias
* termination bias before the clocks start
meas tran term_cm_v avg v(xfe.xterm.cm) from=1n to=2n
let supply_current = -i(vfe)
meas tran term_current avg supply_current from=1n to=2n
let term_current_ua = term_current*1e6
print term_current_ua

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(din) v(rxp) v(rxn) v(ck_even) v(ck_odd) v(xfe.set_even) v(xfe.set_odd) v(xfe.reset_even) v(xfe.reset_odd) v(nrz) v(vdd_rx) v(vdd) v(vss_rx)
.endc

.end
