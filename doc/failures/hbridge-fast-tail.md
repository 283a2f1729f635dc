# hbridge: tail one UI after the lobe at fast

With the front end as the bench load, in place of two 20 fF capacitors, the received voltage one UI after the main lobe's centre was 11.0% of the peak at fast with width code 3, and 10.2% once the step gates were widened (tx_pulse, fast). The 30 um low sides of both ends set the decay of the coil current after the pulse. At 25 um the tail fell to 8.0%, but the drive current also flows through the other end's low side, so the flat part of the slow lobe shrank from 209 to 176 ps.

Each low side is now 25 um with a 5 um helper that is on only while the other side drives. The drive current still sees 30 um, and the decay sees 25 um on each side. The tail one UI after the centre is 7.8% at fast, and the slow lobe keeps 187 ps above 80% of its peak.
