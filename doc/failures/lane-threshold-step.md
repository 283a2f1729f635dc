# Lane: threshold above the positive lobes

The same run set the threshold code from a nominal 3 mV a code, so code 14 gave about 61 mV on the first-cut StrongARM, whose step is about 4.4 mV a code below code 15. The positive lobes at the strobe were 48 to 64 mV, so most rising transitions were missed. The bench now converts with the measured 4.4 mV a code.
