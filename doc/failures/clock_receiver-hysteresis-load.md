# clock_receiver: hysteresis load too slow for a 100 ps lobe

The first receiver was a single differential pair with diode and cross-coupled pmos loads, later behind a resistor-loaded gain stage. In a private typical-corner deck (a 117 mV, 100 ps stand-in doublet through an 11.5 nH coil pair with k of 0.22) a cross-coupled to diode ratio of 1.5 or 1.6 did not hold its state, so the outputs drifted back to mid-rail between lobes, while a ratio of 1.75 to 2.5 held but never flipped, because the high load node had to slew about 0.5 V on a small current difference within the lobe. The receiver now uses a linear gain chain with two lobe detectors that set and reset a latch, so the state is held by logic and not by the input stage.
