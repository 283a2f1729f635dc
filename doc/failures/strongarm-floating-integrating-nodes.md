# StrongARM integrating nodes left without precharge

The precharge pmos on dp and dn were taken out to shorten the common-mode discharge, so the integrating nodes were charged only through the latch nmos to about 0.6 V. In the private threshold ramp at the typical corner the comparator then fired outp on alternate cycles above the threshold (trim code 15, threshold code 31), because the reset level of dp and dn depended on the previous decision. A pmos equaliser between dp and dn removed the alternation, but an enabled bank unit still pulled dn about 25 mV below dp during reset, and threshold code 1 read 22.5 mV instead of a few mV. The 0.5u precharge pmos were put back, which costs about 25 ps of decision time at 10 mV.
