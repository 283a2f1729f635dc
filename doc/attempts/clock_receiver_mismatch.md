# Clock receiver under mismatch

The clock_mismatch bench runs the forwarded clock path as the lane wires it (board clock through a pad and kit buffer, clock_pulse_generator, clock_hbridge, the coupled coils, termination, clock_receiver, strobe_line and clock_buffers with the comparators' extracted clock loads) with the kit's mismatch models, 20 fixed seeds a corner, at the trained strobe code and then at code 32 in the same transient. Its rows are `clock_lag_mismatch` (at most one UI from a main lobe's peak to its ck edge), `strobe_stalls_mismatch` (no period without a ck_even or ck_odd rise) and `strobe_spacing_mismatch` (even/odd spacing error at most 50 ps). All three stand in `signoff/pending`.

| Attempt | Change | Worst lag, stalled periods, worst spacing error (typical, slow, fast) | Run |
|---|---|---|---|
| 0 | the receiver as designed: two gain stages into set and reset lobe detectors with a fixed tap trip and gain control | 1482, 3200, 1469 ps; 0, 10, 1; 485, 5600, 401 ps (lag above a UI in 2, 1 and 2 samples, spacing above 50 ps in 11, 12 and 8) | `build/runs/cm_before_typ`, `cm_before_slow`, `cm_before_fast` |
| 1 | each gain stage AC coupled to the next, so the pairs' and loads' offsets stop at the coupling, and the trip set by the gap between the detectors' bias nodes | clock_doublet found no trip level at typical and too few ck edges at slow on the nominal die; slow sample 10 still followed the return lobe (3200 ps, 10 stalled periods) in a later variant | `build/runs/cd_v3_typical`, `cd_v3_slow`, `cm_v9_slow` (not kept) |

Attempt 1 was not finished and is not in the design. The next step is to weigh a trip between the return lobe (about 108 mV at typical) and the main lobe (171 mV) with stages that stay linear up to it against a decision that uses the lobe order, since the main lobe always comes first.
