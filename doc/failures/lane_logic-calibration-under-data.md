# lane_logic: offset calibration takes up the data at the fast corner

The offset calibration runs while the transmitter sends the training pattern, with the strobe at code 0, and trims each comparator until the majority of 64 held decisions flips. At the fast corner code 0 lies in the eye, so the comparator sees the main lobes (about +130 mV for a rising and -150 mV for a falling transition, half the UIs together), the return lobes of the transition two UIs back (-16 and +20 mV, a quarter) and noise alone only in the remaining quarter. The majority flips in the noise-only group only while that group holds the 50% point, which it does from 37.5% to 62.5%, about two binomial sigmas of 64 decisions. On the model's fast table, whose comparators have no offset, the calibration left a trim of 3 to 8 steps (4.6 to 12 mV) in 11 of 20 noise seeds, and with seed 8 the 12 mV on comparator 1 lifted the reset side's quiet input above every threshold the threshold step could reach, so training stopped with status 0x06. At typical and slow, where code 0 lies between the copies of the eye, the trims stayed within 2 steps in all 20 seeds.

More decisions a step would not fit the 640-cycle calibration limit, so the training protocol was changed instead. Each rise of the grant now starts the training pattern with a quiet preamble of 768 words, in which the transmitting die repeats its last payload bit and the coil carries no pulse. The receiving die counts cycles from its own grant, calibrates from cycle 64 on, and holds every step that needs PRBS7 until cycle 832. This covers a skew of about 48 cycles between the two dies' grants and the 10 or so cycles the line takes to reach the received words. The search and its 64 decisions a step are unchanged, and so is every time-out.

On the same tables and 20 noise seeds a corner, every trim now ends at code 0x00 or 0x10 (no offset in the table), and training takes 4499 to 5883 cycles at typical, 4766 to 4924 at slow and 6174 to 6402 at fast, under the 7812-cycle limit. The logic testbench case fast_offsets trains against the model's fast table with comparator offsets of 11, -12.5, 0.6 and -0.4 mV on 8 seeds and requires every residual offset to be within 10 mV. Without the preamble it failed on seed 7, with comparator 2 trimmed to 0x18 and a residual of 11.8 mV, and with the preamble the worst residual is 1.7 mV, about one trim step.

A margin scan and a drift retrain raise the grant too and get the same preamble, because the transmitting die cannot tell them from a first training. They wait it out without calibrating, which adds about 830 cycles (5.3 us) to each.
