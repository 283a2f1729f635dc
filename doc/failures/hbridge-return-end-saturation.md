# hbridge: return end saturating at slow

The drive current of one side returns to ground through the low side of the other end, which is 25 um with a 5 um helper gated by the driving side's input. At slow (125 C, 1.14 V) the pair saturated above about 8 mA, so the return end rose from 0.2 V at 325 ps to 0.9 V at 575 ps after up rose and took that voltage from the coil. At width code 3, the code the model chooses at slow, the received lobe peaked 325 ps after up and sagged to 44 mV by 500 ps, and it stayed above 80% of its 75 mV peak for only 180 ps of the 558 ps on-time (private copy of the model bench's pulse deck, slow). The same saturation set the release: when up fell the helper turned off, the 25 um low side alone took the coil current, the return end rose to about 0.5 V, and the return spike reached 1.7 times the lobe.

A plain 20 um helper gave 270 ps above 80% at slow but a return spike of 186 mV (2.35 times the lobe), because the coil carried more current when it was released. A 30 um helper gated by the other side's drive flattened the slow lobe, which then stays above 80% of its 80.5 mV peak for 300 ps at width code 3, but the return spike is 206 mV (2.56 times the lobe), and the model's window at slow rose only from 0.2599 to 0.2779 UI (`build/runs/lane3_slow`). A helper held on after the drive gave 0.4521 UI on the model but fought the next transition in the lane (`doc/failures/hbridge-held-helper-next-transition.md`), and with the 30 um helper gated by the drive the lane bench at slow stopped before its PRBS7 run. The bridge keeps its 5 um helpers until a hold that ends at the next drive is tried.
