# hbridge: held return helper fighting the next transition

A version of the bridge held each return helper on for 150 to 220 ps after the other side's drive ended, so that the return end stayed low while the coil current decayed. In the model bench's isolated pulses it gave the widest lobe so far, and the model's window at slow was 0.4521 UI (`build/runs/final2_slow`). The transistor lane at slow then made 19 errors in 254 PRBS7 bits, and its folded eye was 99.6 ps against the model's 314.3 ps (`build/runs/lane_slow`, strobe code 4, threshold code 8, width code 3).

At slow with width code 3 the on-time is 560 ps, so the next drive starts about 240 ps after the last one ends. A helper still on at that point ties the newly driven end to ground through 30 um while its high side turns on. The isolated pulses of the model bench never show this, because they are 4 ns apart. The held helper was dropped, and the bridge keeps its earlier 5 um helpers gated by the other side's drive.
