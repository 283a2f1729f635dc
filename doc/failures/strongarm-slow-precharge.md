# StrongARM precharge unfinished at the slow corner

At the slow corner the 0.5u precharge pmos on dp and dn left both nodes near 0.95 V at the end of the 800 ps reset phase, still rising, and the two nodes differed by about 60 mV according to the previous decision. The comparator therefore carried a memory of its last decision, and its decision time at 10 mV depended on the bit before it (395 ps after a long idle, 318 ps in a stream). This was seen in a private run of four comparators at 10, 2 and 50 mV of input on a kit buffer clock. The precharge pmos on dp, dn, xp and xn are now 1.2u, and every node is within a few mV of vdd before the next edge at slow.
