* behavioural strobe line
.subckt strobe_line ckin code0 code1 code2 code3 code4 code5 ckout vdd vss

* coarse taps of 256 ps on code5 and code4
bcopy tap0 vss v = v(ckin)
tline1 tap0 vss tap1 vss z0=50 td=256p
rtap1 tap1 vss 50
bbuf1 tap1b vss v = v(tap1)
tline2 tap1b vss tap2 vss z0=50 td=256p
rtap2 tap2 vss 50
bbuf2 tap2b vss v = v(tap2)
tline3 tap2b vss tap3 vss z0=50 td=256p
rtap3 tap3 vss 50
bcoarse coarse vss v = u(0.6-v(code5))*u(0.6-v(code4))*v(tap0) + u(0.6-v(code5))*u(v(code4)-0.6)*v(tap1) + u(v(code5)-0.6)*u(0.6-v(code4))*v(tap2) + u(v(code5)-0.6)*u(v(code4)-0.6)*v(tap3)

* fine RC delay of about 16 ps a step on code3..code0
bcharge vss node i = (v(coarse)-v(node))/(200 + 23*(u(v(code0)-0.6) + 2*u(v(code1)-0.6) + 4*u(v(code2)-0.6) + 8*u(v(code3)-0.6)))
cnode node vss 1p
bout outi vss v = {vdd}*u(v(node)-0.6)
rout outi ckout 1k
cout ckout vss 30f
.ends strobe_line
