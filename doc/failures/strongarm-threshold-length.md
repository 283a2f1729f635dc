# StrongARM threshold step lost with a longer bank

The threshold bank's 0.15u unit is drawn by the kit's generator as a dogbone, so the bank was redrawn at 0.3u, and the length was doubled to 1.5u to keep the unit's W/L. Threshold code 4 then moved the flip point by 3.1 mV instead of 24 mV, in a run of four isolated comparators on one kit buffer clock at the typical corner. The step falls steeply with length (code 4 read 34, 18.5 and 9.1 mV at 0.75u, 1u and 1.2u with two comparators on the clock), so the bank is now 0.3u by 1u a unit, which reads 6.7, 25.4 and 42.7 mV at codes 1, 4 and 8 against 6.2, 24.0 and 46.7 mV for the old bank. In the model bench's ramp on the wired front end at typical, the new bank gives 3.72 mV a code against 3.32 mV for the old block in the same deck.
