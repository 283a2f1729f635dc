* behavioural strobe line
.subckt strobe_line ckin
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32
+ on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ ckout vdd vss

* code from the thermometer inputs
bcount count vss v = u(v(on1)-0.6) + u(v(on2)-0.6) + u(v(on3)-0.6) + u(v(on4)-0.6) + u(v(on5)-0.6) + u(v(on6)-0.6) + u(v(on7)-0.6) + u(v(on8)-0.6)
+ + u(v(on9)-0.6) + u(v(on10)-0.6) + u(v(on11)-0.6) + u(v(on12)-0.6) + u(v(on13)-0.6) + u(v(on14)-0.6) + u(v(on15)-0.6) + u(v(on16)-0.6)
+ + u(v(on17)-0.6) + u(v(on18)-0.6) + u(v(on19)-0.6) + u(v(on20)-0.6) + u(v(on21)-0.6) + u(v(on22)-0.6) + u(v(on23)-0.6) + u(v(on24)-0.6)
+ + u(v(on25)-0.6) + u(v(on26)-0.6) + u(v(on27)-0.6) + u(v(on28)-0.6) + u(v(on29)-0.6) + u(v(on30)-0.6) + u(v(on31)-0.6) + u(v(on32)-0.6)
+ + u(v(on33)-0.6) + u(v(on34)-0.6) + u(v(on35)-0.6) + u(v(on36)-0.6) + u(v(on37)-0.6) + u(v(on38)-0.6) + u(v(on39)-0.6) + u(v(on40)-0.6)
+ + u(v(on41)-0.6) + u(v(on42)-0.6) + u(v(on43)-0.6) + u(v(on44)-0.6) + u(v(on45)-0.6) + u(v(on46)-0.6) + u(v(on47)-0.6) + u(v(on48)-0.6)
+ + u(v(on49)-0.6) + u(v(on50)-0.6) + u(v(on51)-0.6) + u(v(on52)-0.6) + u(v(on53)-0.6) + u(v(on54)-0.6) + u(v(on55)-0.6) + u(v(on56)-0.6)
+ + u(v(on57)-0.6) + u(v(on58)-0.6) + u(v(on59)-0.6) + u(v(on60)-0.6) + u(v(on61)-0.6) + u(v(on62)-0.6) + u(v(on63)-0.6)

* coarse taps of 256 ps, one a 16 codes
bcopy tap0 vss v = v(ckin)
tline1 tap0 vss tap1 vss z0=50 td=256p
rtap1 tap1 vss 50
bbuf1 tap1b vss v = v(tap1)
tline2 tap1b vss tap2 vss z0=50 td=256p
rtap2 tap2 vss 50
bbuf2 tap2b vss v = v(tap2)
tline3 tap2b vss tap3 vss z0=50 td=256p
rtap3 tap3 vss 50
bcoarse coarse vss v = u(15.5-v(count))*v(tap0) + u(v(count)-15.5)*u(31.5-v(count))*v(tap1)
+ + u(v(count)-31.5)*u(47.5-v(count))*v(tap2) + u(v(count)-47.5)*v(tap3)

* fine RC delay of about 16 ps a step within the 16 codes
bfine fine vss v = v(count) - 16*floor(v(count)/16 + 1/32)
bcharge vss node i = (v(coarse)-v(node))/(200 + 23*v(fine))
cnode node vss 1p
bout outi vss v = {vdd}*u(v(node)-0.6)
rout outi ckout 1k
cout ckout vss 30f
.ends strobe_line
