* behavioural H-bridge
.subckt hbridge up dn code0 code1 code2 coilp coiln vdd vss

* coil current as a voltage on an integrator (1 V a mA): 36 mA/ns while up or dn is high, decay of 100 ps after
bramp vss level i = 36m*(u(v(up)-0.6) - u(v(dn)-0.6)) - (1 - u(v(up)-0.6) - u(v(dn)-0.6))*v(level)*0.01
clevel level vss 1p
bcoil coiln coilp i = v(level)*1m
rground coiln vss 1k
.ends hbridge
