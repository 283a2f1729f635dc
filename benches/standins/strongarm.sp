* behavioural StrongARM
.subckt strongarm inp inn clk trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4 outp outn dec vdd vss
.model strongarm_adc adc_bridge(in_low=0.5 in_high=0.7)
.model strongarm_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model strongarm_ff d_dff(clk_delay=80p)
.model strongarm_and d_and(rise_delay=10p fall_delay=10p)

* compare against the threshold code, 3 mV a step
bcmp cmp vss v = {vdd}*u(v(inp)-v(inn) - 3m*(u(v(thr0)-0.6) + 2*u(v(thr1)-0.6) + 4*u(v(thr2)-0.6) + 8*u(v(thr3)-0.6) + 16*u(v(thr4)-0.6)))
ain [cmp clk] [dcmp dclk] strongarm_adc
aff dcmp dclk NULL NULL q nq strongarm_ff
ap [q dclk] p strongarm_and
an [nq dclk] n strongarm_and
aout [p n q] [outp outn dec] strongarm_dac
.ends strongarm
