* behavioural strobe line
.subckt strobe_line ckin code0 code1 code2 code3 code4 code5 ckout vdd vss
* RC delay whose resistance follows the code, 35 ps a step
bcharge vss node i = (v(ckin)-v(node))/(1k*(0.2 + 0.05*(u(v(code0)-0.6) + 2*u(v(code1)-0.6) + 4*u(v(code2)-0.6) + 8*u(v(code3)-0.6) + 16*u(v(code4)-0.6) + 32*u(v(code5)-0.6))))
cnode node vss 1p
bout outi vss v = {vdd}*u(v(node)-0.6)
rout outi ckout 1k
cout ckout vss 30f
.ends strobe_line
