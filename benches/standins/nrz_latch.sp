* behavioural NRZ latch
.subckt nrz_latch set_even set_odd reset_even reset_odd nrz vdd vss
.model nrz_latch_adc adc_bridge(in_low=0.5 in_high=0.7)
.model nrz_latch_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model nrz_latch_or d_or(rise_delay=10p fall_delay=10p)
.model nrz_latch_high d_pullup
.model nrz_latch_sr d_srlatch(sr_delay=30p enable_delay=30p)
ain [set_even set_odd reset_even reset_odd] [se so re ro] nrz_latch_adc
aset [se so] s nrz_latch_or
areset [re ro] r nrz_latch_or
alatch s r one NULL NULL q nq nrz_latch_sr
apull one nrz_latch_high
aout [q] [nrz] nrz_latch_dac
.ends nrz_latch
