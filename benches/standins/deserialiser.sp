* behavioural deserialiser
.subckt deserialiser nrz dec0 dec1 dec2 dec3 sel0 sel1 sel2 ck0 ck90 ck180 ck270 q0 q1 q2 q3 ck_nibble vdd vss
.model deserialiser_adc adc_bridge(in_low=0.5 in_high=0.7)
.model deserialiser_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model deserialiser_ff d_dff(clk_delay=100p)
ain [nrz ck0 ck90 ck180 ck270] [d c0 c90 c180 c270] deserialiser_adc

* sample each UI, then re-time the first half on ck180 and all four on ck0
as0 d c0 NULL NULL b0 nb0 deserialiser_ff
as1 d c90 NULL NULL b1 nb1 deserialiser_ff
as2 d c180 NULL NULL b2 nb2 deserialiser_ff
as3 d c270 NULL NULL b3 nb3 deserialiser_ff
ah0 b0 c180 NULL NULL h0 nh0 deserialiser_ff
ah1 b1 c180 NULL NULL h1 nh1 deserialiser_ff
aq0 h0 c0 NULL NULL r0 nr0 deserialiser_ff
aq1 h1 c0 NULL NULL r1 nr1 deserialiser_ff
aq2 b2 c0 NULL NULL r2 nr2 deserialiser_ff
aq3 b3 c0 NULL NULL r3 nr3 deserialiser_ff
aout [r0 r1 r2 r3 c180] [q0 q1 q2 q3 ck_nibble] deserialiser_dac
.ends deserialiser
