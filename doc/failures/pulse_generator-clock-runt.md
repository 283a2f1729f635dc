# pulse_generator: runt clock pulse at slow

In the second cut the clock setting kept the data buffer, a 5/6 um output NAND and steps 1 and 2 of the bridge on up, so every edge on the clock path took 80 to 100 ps at slow. The 137 ps up pulse peaked at 0.86 V, step 0 never fully switched, and the main lobe was 34 mV with a return lobe of 0.48 of it (private clock doublet deck with the clock coils and termination, slow). Shrinking the clock RC alone made it worse (0.81 V and 16 mV), because the pulse got shorter while the edges stayed slow. With short=1 the buffer, NAND and squaring inverter are now wider, steps 1 and 2 are reduced to minimum devices so that only step 0 loads up, and the low side is 240 um for a slower decay.
