* clock_doublet: forwarded clock through transmitter, clock coils, termination and clock_receiver, whole path at one corner (transmitter and receiver share it)

.include $ROOT/channel/coupled_coils.sp

* supplies of the two dies
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd_rx}
vck vdd_ck 0 {vdd_rx}
vprobe vdd_probe 0 {vdd_rx}
vgnd vss_rx 0 0

* 625 MHz clock, 20 cycles after 3.4 ns of start-up
vclk clksrc 0 pulse(0 {vdd} 3.4n 30p 30p 770p 1.6n)
xclk clk clksrc vdd_tx 0 sg13g2_buf_2

* clock transmitter, short on-time at full strength
Xpg clk up dn vdd_tx 0 clock_pulse_generator
Xhb up dn coilp coiln vdd_tx 0 clock_hbridge

* channel with the data and aggressor coils loaded
Xch rtxp rtxn rrxp rrxn ag1p ag1n ag2p ag2n coilp coiln ckp ckn 0 vss_rx coupled_coils
rtxp rtxp 0 50
rtxn rtxn 0 50
rrxp rrxp vss_rx 50
rrxn rrxn vss_rx 50
ra1p ag1p 0 50
ra1n ag1n 0 50
ra2p ag2p 0 50
ra2n ag2n 0 50

* clock termination and receiver
Xterm ckp ckn vdd_rx vss_rx termination
Xrx ckp ckn ck vdd_ck vss_rx clock_receiver

* strobe line input and its wire (about 50 um)
cck ck vss_rx 10f
XCWK ck vss_rx cparasitic c=7.5f

* threshold probe
* A second receiver gets bench doublets whose main lobe steps up by 8 mV every
* clock period, from 10 mV at 3.4 ns. The lobe at its pins in the first step from
* which its output follows every lobe gives the smallest lobe the receiver takes.
vshape shape 0 pwl(0 0 3.4n 0 3.5n 1 3.6n 0 3.7n -0.3 4.05n 0 4.2n 0 4.3n -1 4.4n 0 4.5n 0.3 4.85n 0 5n 0) r=3.4n
bprobe probe 0 v = v(shape)*(10m + 8m*floor(max(time-3.4n, 0)/1.6n))
vcmprobe cmprobe 0 {vdd_rx/2}
bprobep probep 0 v = v(cmprobe) + v(probe)/2
bproben proben 0 v = v(cmprobe) - v(probe)/2
rprobep probep ckp2 120
rproben proben ckn2 120
Xrx2 ckp2 ckn2 ck2 vdd_probe vss_rx clock_receiver
cck2 ck2 vss_rx 17.5f

.control
set num_threads=1
tran 2p 36n

* receiver power over whole clock cycles
let receiver_draw = -i(vck)*v(vdd_ck)
meas tran receiver_power_w avg receiver_draw from=6.6n to=35.4n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(ckp) v(ckn) v(ck) v(ckp2) v(ckn2) v(ck2)
.endc

.end
