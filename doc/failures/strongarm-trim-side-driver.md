# StrongARM trim step smaller on the inp side

A trim step moved the flip point about 0.8 times as far with the sign bit clear (inp segments) as with it set (inn segments), although the two sides were drawn alike. The gate of the inp side's 12u tail switch came from a minimum inverter on trim4, while the inn side's switch took trim4 itself. The tail falls by most of the supply at each clock edge, and its overlap with the 12u gate pulled the inverter's output down for the length of the aperture, so the inp segments carried less current. In an isolated comparator with ideal inputs at the typical corner, code +4 moved the flip point by 7.3 mV and code -4 by 8.8 mV, and with an inverter ten times wider the two read 8.8 and 9.0 mV. Each side switch now has its own inverter of the same size (trimb and trimbb), so both gates see the same drive.
