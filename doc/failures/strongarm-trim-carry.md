# StrongARM trim carry larger than a step

With one finger for each trim bit (0.6u, 1.2u, 2.4u and 4.8u segments), the offset bench on the wired front end left comparator 3 of mismatch sample 2 at trim -3 with a residual of 6.6 mV at the typical corner. The same sample with the code forced read flip points of -9.1, -6.6 and -0.4 mV at trims -2, -3 and -4, so the carry from 3 to 4 steps was 6.2 mV against 2.5 mV for the step below it. The 0.6u segment fell short of its share of the wider bits, so the bits were not binary. Every bit is now built of identical fingers, one for each step, and with 0.75u segment fingers an isolated comparator read 3.4, 6.8, 13.0, 21.1 and 23.7 mV at codes 1, 2, 4, 7 and 8 at typical.
