# strobe_line: the receive clocking bench lost its operating point

With the thermometer-driven line at code 32, the rx_clocking bench at typical found its first operating point only by source stepping, and the second one, after the nrz alignment moved the data source, failed with a time step too small. The 31 segments that are off leave their plates floating, held only by the leakage of their switches, and the old line's plates had converged by source stepping with little to spare. The bench now sets rshunt to 1e12 ohm, as the lane deck does, which gives every plate a DC path far above any junction leakage, and both operating points converge by gmin stepping.
