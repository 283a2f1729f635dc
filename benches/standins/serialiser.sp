* behavioural serialiser
.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss
.model serialiser_adc adc_bridge(in_low=0.5 in_high=0.7)
.model serialiser_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model serialiser_ff d_dff(clk_delay=100p)
ain [d0 d1 d2 d3 ck0 ck90 ck180 ck270] [dd0 dd1 dd2 dd3 dck0 dck90 dck180 dck270] serialiser_adc

* capture the nibble on ck270, re-latch the second half on ck90
af0 dd0 dck270 NULL NULL a0 na0 serialiser_ff
af1 dd1 dck270 NULL NULL a1 na1 serialiser_ff
af2 dd2 dck270 NULL NULL a2 na2 serialiser_ff
af3 dd3 dck270 NULL NULL a3 na3 serialiser_ff
ag2 a2 dck90 NULL NULL b2 nb2 serialiser_ff
ag3 a3 dck90 NULL NULL b3 nb3 serialiser_ff
aout [a0 a1 b2 b3] [o0 o1 o2 o3] serialiser_dac
aclk [dck0 dck90 dck180 dck270] [c0 c90 c180 c270] serialiser_dac

* select one bit a UI from ck0 and ck90, so one phase edge changes the selection
bmux dout vss v = {vdd}*(u(v(o0)-0.6)*u(v(c0)-0.6)*u(0.6-v(c90)) + u(v(o1)-0.6)*u(v(c0)-0.6)*u(v(c90)-0.6) + u(v(o2)-0.6)*u(0.6-v(c0))*u(v(c90)-0.6) + u(v(o3)-0.6)*u(0.6-v(c0))*u(0.6-v(c90)))
.ends serialiser
