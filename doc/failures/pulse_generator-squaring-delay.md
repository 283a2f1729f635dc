# pulse_generator: squaring inverter set the clock on-time

With a minimum (1/0.5 um) inverter squaring each timing ramp into the 3/4 um output NAND, the inverter delay was a large part of the on-time. Widening it to 2/1 um cut the on-time at width code 1 from 366 to 304 ps and the clock pulse from 122 to 50 ps (private copy of the pulse_ontime deck, typical), so most of the clock pulse had been transistor delay and not RC. The squaring inverters are now 3/1.5 um and the ramp capacitors were enlarged to restore the on-time, so the RC sets most of it.
