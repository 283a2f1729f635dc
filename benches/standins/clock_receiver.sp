* behavioural clock receiver
.subckt clock_receiver ckp ckn ck vdd vss
.model clock_receiver_adc adc_bridge(in_low=0.5 in_high=0.7)
.model clock_receiver_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model clock_receiver_sr d_srlatch(sr_delay=50p enable_delay=50p)
.model clock_receiver_high d_pullup
bset s vss v = {vdd}*u(v(ckp)-v(ckn)-40m)
breset r vss v = {vdd}*u(v(ckn)-v(ckp)-40m)
ain [s r] [ds dr] clock_receiver_adc
apull one clock_receiver_high
alatch ds dr one NULL NULL q nq clock_receiver_sr
aout [q] [ck] clock_receiver_dac
.ends clock_receiver
