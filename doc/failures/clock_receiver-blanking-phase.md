# clock_receiver: blanking does not fix the trip

Blanking was added to the first-cut receiver by holding the opposite detector off for about 450 ps after every ck edge, through an RC delay that gates the latch pull-downs. In a private typical-corner deck with a bench current source in the clock transmit coil (return lobe 0.39 of the main lobe), the return lobe and the slow tail of the previous doublet still crossed the fixed trip after the blanking had ended at a 98 mV main lobe, so ck moved at the end of the blanking interval and not on the main lobe. With a 1.4 GHz input high-pass added to shrink those tails, both flanks of the 163 mV main lobe became equally large, and ck locked to the falling flank because the blanking accepts whichever flank follows the previous edge.

Blanking was dropped. The receiver now holds the lobe at its detectors with gain control (a peak detector that steals first-stage tail current), so the fixed tap trip stays above the return lobe for most of the stand-in range at typical.
