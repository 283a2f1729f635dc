# clock_doublet: the threshold probe read one step late from Newton's start

From Newton's operating point the probe receiver's output stood halfway, 0.44 to 0.46 V, and settled high within 3 ns, before the first probe lobe. The first step whose lobes the receiver could take then left no rising edge, because the output was already high, and the probe counted only from the next step, one step of 8 mV later. From the held-source transient that the bench now starts from, the output starts low and rises on that first step's positive lobe.

| Corner | probe_trip_mv, Newton start | probe_trip_mv, held-source start | hysteresis_ratio |
|---|---|---|---|
| typical | 72.2 | 64.3 | 0.435 to 0.388 |
| slow | 95.5 | 87.7 | 0.782 to 0.718 |
| fast | 64.4 | 56.6 | 0.384 to 0.338 |

The figures are the schematic's, from `signoff sim signoff/echocoil.toml clock_doublet --corner C` before and after the change (`build/runs/deck_clock_doublet_C_before` and `_after`). No row reads them. The probe still reads the lobe to one step of 8 mV, and its first followed step now depends on the receiver starting low.
