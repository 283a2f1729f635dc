* behavioural pulse generator
.subckt pulse_generator din width0 width1 up dn vdd vss params: short=0
bcopy dinc vss v = v(din)
tdelay dinc vss dind vss z0=50 td={short ? 100p : 375p}
rend dind vss 50
bup upi vss v = {vdd}*u(v(din)-0.6)*u(0.6-v(dind))
bdn dni vss v = {vdd}*u(0.6-v(din))*u(v(dind)-0.6)
rup upi up 1k
cup up vss 30f
rdn dni dn 1k
cdn dn vss 30f
.ends pulse_generator
