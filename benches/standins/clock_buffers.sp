* behavioural clock buffers
.subckt clock_buffers ck ck_even ck_odd ck0 ck90 ck180 ck270 vdd vss
.model clock_buffers_adc adc_bridge(in_low=0.5 in_high=0.7)
.model clock_buffers_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model clock_buffers_ff d_dff(clk_delay=50p)
.model clock_buffers_inv d_inverter(rise_delay=10p fall_delay=10p)
beven ck_even vss v = {vdd}*u(v(ck)-0.6)
bodd ck_odd vss v = {vdd}*u(0.6-v(ck))

* divide by two on both edges, then delay half a UI
bcopy ckc vss v = v(ck)
tdelay ckc vss ckd vss z0=50 td=400p
rend ckd vss 50
ain [ckd] [c] clock_buffers_adc
ainv c cb clock_buffers_inv
arise nq1 c NULL NULL q1 nq1 clock_buffers_ff
afall q1 cb NULL NULL q2 nq2 clock_buffers_ff
aout [q1 q2 nq1 nq2] [ck0 ck90 ck180 ck270] clock_buffers_dac
.ends clock_buffers
