# StrongARM aperture past the falling lobe

A faster second cut of the comparator (0.77 V input common mode from a skewed termination, 8 um pair, banks with a clocked switch per bit) decided in 190 ps at 10 mV in its own bench, but the front-end pattern bench at the typical corner never fired set_even or set_odd, so nrz never changed. A run with the internal nodes recorded showed the pair integrating from 20 to 60 ps after the clock edge, while the positive lobe at that strobe position (100 ps after the lobe centre) fell from 52 mV through zero into the return lobe. The first cut was put back in blocks/. The second cut needs the strobe in that bench moved earlier before it can go in.
