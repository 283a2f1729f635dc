* strobe_mismatch: strobe line and clock buffers on mismatch from an ideal clock
.include $ROOT/benches/package.sp
.include $ROOT/blocks/strobe_line.sp

* receiving die supply
vrx board_vdd_rx 0 {vdd_rx}
xpackage_rx board_vdd_rx 0 vdd_rx vss_rx die_package
xdecoupling_rx vdd_rx vss_rx decoupling

* 625 MHz clock at exactly 50% duty, through a kit buffer
* The high time between the mid-level crossings is the 750 ps flat top plus half of each 50 ps edge.
vclock clock_source vss_rx pulse(0 {vdd_rx} 1n 50p 50p 750p 1.6n)
xclock ck clock_source vdd_rx vss_rx sg13g2_buf_4

* strobe code
* The trained codes follow the model bench's choice at each corner (23 at slow, 25 at typical, 10
* at fast). Segments above the trained code up to 32 switch on at 14.4 ns, as in clock_mismatch.
.param trained={vdd_rx < 1.17 ? 23 : vdd_rx > 1.23 ? 10 : 25}
.func level(segment) {segment <= trained ? vdd_rx : 0}
von1 on1 vss_rx pwl(0 {level(1)} 14.4n {level(1)} 14.46n {vdd_rx})
von2 on2 vss_rx pwl(0 {level(2)} 14.4n {level(2)} 14.46n {vdd_rx})
von3 on3 vss_rx pwl(0 {level(3)} 14.4n {level(3)} 14.46n {vdd_rx})
von4 on4 vss_rx pwl(0 {level(4)} 14.4n {level(4)} 14.46n {vdd_rx})
von5 on5 vss_rx pwl(0 {level(5)} 14.4n {level(5)} 14.46n {vdd_rx})
von6 on6 vss_rx pwl(0 {level(6)} 14.4n {level(6)} 14.46n {vdd_rx})
von7 on7 vss_rx pwl(0 {level(7)} 14.4n {level(7)} 14.46n {vdd_rx})
von8 on8 vss_rx pwl(0 {level(8)} 14.4n {level(8)} 14.46n {vdd_rx})
von9 on9 vss_rx pwl(0 {level(9)} 14.4n {level(9)} 14.46n {vdd_rx})
von10 on10 vss_rx pwl(0 {level(10)} 14.4n {level(10)} 14.46n {vdd_rx})
von11 on11 vss_rx pwl(0 {level(11)} 14.4n {level(11)} 14.46n {vdd_rx})
von12 on12 vss_rx pwl(0 {level(12)} 14.4n {level(12)} 14.46n {vdd_rx})
von13 on13 vss_rx pwl(0 {level(13)} 14.4n {level(13)} 14.46n {vdd_rx})
von14 on14 vss_rx pwl(0 {level(14)} 14.4n {level(14)} 14.46n {vdd_rx})
von15 on15 vss_rx pwl(0 {level(15)} 14.4n {level(15)} 14.46n {vdd_rx})
von16 on16 vss_rx pwl(0 {level(16)} 14.4n {level(16)} 14.46n {vdd_rx})
von17 on17 vss_rx pwl(0 {level(17)} 14.4n {level(17)} 14.46n {vdd_rx})
von18 on18 vss_rx pwl(0 {level(18)} 14.4n {level(18)} 14.46n {vdd_rx})
von19 on19 vss_rx pwl(0 {level(19)} 14.4n {level(19)} 14.46n {vdd_rx})
von20 on20 vss_rx pwl(0 {level(20)} 14.4n {level(20)} 14.46n {vdd_rx})
von21 on21 vss_rx pwl(0 {level(21)} 14.4n {level(21)} 14.46n {vdd_rx})
von22 on22 vss_rx pwl(0 {level(22)} 14.4n {level(22)} 14.46n {vdd_rx})
von23 on23 vss_rx pwl(0 {level(23)} 14.4n {level(23)} 14.46n {vdd_rx})
von24 on24 vss_rx pwl(0 {level(24)} 14.4n {level(24)} 14.46n {vdd_rx})
von25 on25 vss_rx pwl(0 {level(25)} 14.4n {level(25)} 14.46n {vdd_rx})
von26 on26 vss_rx pwl(0 {level(26)} 14.4n {level(26)} 14.46n {vdd_rx})
von27 on27 vss_rx pwl(0 {level(27)} 14.4n {level(27)} 14.46n {vdd_rx})
von28 on28 vss_rx pwl(0 {level(28)} 14.4n {level(28)} 14.46n {vdd_rx})
von29 on29 vss_rx pwl(0 {level(29)} 14.4n {level(29)} 14.46n {vdd_rx})
von30 on30 vss_rx pwl(0 {level(30)} 14.4n {level(30)} 14.46n {vdd_rx})
von31 on31 vss_rx pwl(0 {level(31)} 14.4n {level(31)} 14.46n {vdd_rx})
von32 on32 vss_rx pwl(0 {level(32)} 14.4n {level(32)} 14.46n {vdd_rx})

* strobe line and clock buffers
xstrobe ck
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32
+ vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx
+ ck_strobe vdd_rx vss_rx strobe_line
xbuffers ck_strobe ck_even ck_odd rck0 rck90 rck180 rck270 vdd_rx vss_rx clock_buffers

* comparator and deserialiser clock loads
xload_even ck_even vss_rx cparasitic c=73.6f
xload_odd ck_odd vss_rx cparasitic c=79.2f
xload0 rck0 vss_rx cparasitic c=5f
xload90 rck90 vss_rx cparasitic c=5f
xload180 rck180 vss_rx cparasitic c=5f
xload270 rck270 vss_rx cparasitic c=5f

* The strobe line's off plates float, as in the lane, and rshunt gives them the lane's 1e12 ohm path.
.options method=trap reltol=1e-3 trtol=20 rshunt=1e12

.control
set num_threads=1
optran 0 0 0 50p 48n 0
tran 10p 22.8n 0 10p
rusage all

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ck) v(ck_strobe) v(ck_even) v(ck_odd) v(vdd_rx) v(vss_rx)
.endc

.end
