* frontend_pattern: isolated 010 and 101 through transmitter, channel and receiver front end

.include $ROOT/channel/coupled_coils.sp
.include $ROOT/blocks/rx_frontend.sp

* strobe placement
* tstrobe is the delay from a data edge at the bench source to the ck_even or ck_odd
* edge at its source. It puts the comparator clock edge 30 to 55 ps ahead of the middle of
* the received main lobe, because the StrongARM's aperture centre lies 35 ps (fast) to
* 65 ps (slow) after its edge. The transmitter latency moves by about 300 ps over the
* corners, more than the lobe is wide, so each corner gets its own value, picked by its
* receive supply. Each value comes from strobe_after_lobe_centre_ps of a run of this deck
* at that corner.
.param ui=800p t0=2n
.param tstrobe={vdd_rx < 1.17 ? 620e-12 : vdd_rx > 1.23 ? 385e-12 : 510e-12}

* supplies of the two dies
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd_rx}
vck vdd_ck 0 {vdd_rx}
vgnd vss_rx 0 0

* serial data, bits 0 to 65 starting at t0
* Isolated ones sit at bits 6, 11, 16 and 21 and isolated zeros at 32, 37, 42 and 47,
* so each of 010 and 101 lands twice on an even and twice on an odd bit. Bits 56 to 61 alternate.
vdata data 0 pwl(
+ 0 0 6.78n 0 6.82n {vdd} 7.58n {vdd} 7.62n 0 10.78n 0 10.82n {vdd} 11.58n {vdd} 11.62n 0
+ 14.78n 0 14.82n {vdd} 15.58n {vdd} 15.62n 0 18.78n 0 18.82n {vdd} 19.58n {vdd} 19.62n 0
+ 22.78n 0 22.82n {vdd} 27.58n {vdd} 27.62n 0 28.38n 0 28.42n {vdd} 31.58n {vdd} 31.62n 0
+ 32.38n 0 32.42n {vdd} 35.58n {vdd} 35.62n 0 36.38n 0 36.42n {vdd} 39.58n {vdd} 39.62n 0
+ 40.38n 0 40.42n {vdd} 43.58n {vdd} 43.62n 0 46.78n 0 46.82n {vdd} 47.58n {vdd} 47.62n 0
+ 48.38n 0 48.42n {vdd} 49.18n {vdd} 49.22n 0 49.98n 0 50.02n {vdd} 50.78n {vdd} 50.82n 0)
xdata din data vdd_tx 0 sg13g2_buf_2

* transmitter at width code 1 and strength code 7
Xpg din vdd_tx 0 up dn vdd_tx 0 pulse_generator
Xhb up dn vdd_tx vdd_tx vdd_tx coilp coiln vdd_tx 0 hbridge

* channel with the other coils loaded
Xch coilp coiln rxp rxn ag1p ag1n ag2p ag2n cktp cktn ckrp ckrn 0 vss_rx coupled_coils
ra1p ag1p 0 50
ra1n ag1n 0 50
ra2p ag2p 0 50
ra2n ag2n 0 50
rctp cktp 0 50
rctn cktn 0 50
rcrp ckrp vss_rx 50
rcrn ckrn vss_rx 50

* comparator clocks, complementary at 625 MHz
* Both clocks stay low until the first strobe so that no comparator starts in the
* balanced state that the operating point would otherwise find. Each phase drives two
* comparators, which slow a buf_2 edge to about 200 ps, so the buffers are buf_8.
vcke cke 0 pulse(0 {vdd_rx} {t0+tstrobe-20p} 40p 40p {ui-40p} {2*ui})
vcko cko 0 pulse(0 {vdd_rx} {t0+tstrobe+ui-20p} 40p 40p {ui-40p} {2*ui})
xcke ck_even cke vdd_ck vss_rx sg13g2_buf_8
xcko ck_odd cko vdd_ck vss_rx sg13g2_buf_8

* threshold code of the corner
* Each corner takes the code nearest 0.45 of its lobe_at_strobe_mv, as the lane bench does,
* at the comparator's measured step. With lobes of 55, 89 and 121 mV that gave 7 at slow
* (3.6 mV a code), 8 at typical (4.8 mV) and 10 at fast (5.7 mV).
.param threshold={vdd_rx < 1.17 ? 7 : vdd_rx > 1.23 ? 10 : 8}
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
+ nrz dec0 dec1 dec2 dec3 vdd_rx vdd_rx vdd_rx vss_rx rx_frontend

* deserialiser input and its wire (about 50 um)
cnrz nrz vss_rx 10f
XCWN nrz vss_rx cparasitic c=7.5f

.control
set num_threads=1
tran 5p 55.6n

* measure the termination bias
* the clocks are static before t0, so the front end supply then carries the termination alone
meas tran term_cm_v avg v(xfe.xterm.cm) from=1n to=2n
let supply_current = -i(vrx)
meas tran term_current avg supply_current from=1n to=2n
let term_current_ua = term_current*1e6
print term_current_ua

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(din) v(rxp) v(rxn) v(ck_even) v(ck_odd) v(xfe.set_even) v(xfe.set_odd) v(xfe.reset_even) v(xfe.reset_odd) v(nrz) v(vdd_rx) v(vdd_tx)
.endc

.end
