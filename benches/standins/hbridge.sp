* behavioural H-bridge
.subckt hbridge up dn code0 code1 code2 coilp coiln vdd vss
bdrive coilp mid v = 0.41*(u(v(up)-0.6) - u(v(dn)-0.6))
rdecay mid coiln 35
rground coiln vss 1k
.ends hbridge
