# Termination common mode too low for the comparators at slow

The self-biased inverter put the coil common mode at 0.58 V at the slow corner (1.14 V, 125 C). The StrongARM's nmos pair then had so little overdrive that dp and dn took about 150 ps to fall, and the comparator needed 340 ps to decide at 10 mV, which made the front-end pattern bench change nrz more than 0.75 UI after its strobe edge. Wider or narrower latch devices changed that by less than 10%. Skewing the inverter moved its output by only a few tens of mV, because both of its devices are diodes. The termination now sets the common mode with an rppd divider at 0.65 of the supply (0.74 V at slow, 0.78 V at typical), which the clock receiver does not see because it is AC coupled. The comparator now integrates in under 100 ps at slow and decides at 10 mV about 285 ps after its clock crosses half the supply, against 310 to 395 ps before.
