# clock_receiver: return lobe fires the detectors under mismatch

The clock path was run on the kit's mismatch models, 20 fixed seeds a corner (bench `clock_mismatch`). In 2, 1 and 2 samples at typical, slow and fast, every ck edge of one sense came more than a UI after its main lobe, and one slow sample never toggled ck at all. The even/odd spacing error was above 50 ps in 11, 12 and 8 samples (worst 485 ps, typical sample 19, `build/runs/cm_before_typ`). In slow runs ck_even or ck_odd skipped periods in 6 samples, because the strobe line shortens the short half period further.

In typical sample 19 the first-stage outputs rest about 24 mV apart and the second-stage outputs 87 mV apart. The input of the receiver rests between lobes at about 12 mV, with the sign of the return lobe. After the falling edge's 40 mV return lobe this holds ap above tapn, so the set detector fires on the return lobe and not on the next main lobe. Both gain stages saturate on the main lobe, and gain control never takes current at typical (pk stays under pkr). The return lobe is therefore kept below the trip only by the chain's small-signal gain, with about 40 mV of margin at the detectors even on the nominal netlist, and a few mV of input-referred mismatch removes that margin.

This is not fixed yet. The attempts are in `doc/attempts/clock_receiver_mismatch.md`. A fixed trip at the input made the chain too slow for 100 ps lobes at slow. AC coupling between the stages and into the detectors, with a trip of 12% of vdd at the detectors, met clock_doublet at typical and slow, but slow still has one stopped sample (a 97 mV negative lobe from transmitter mismatch) and spacing errors up to 95 ps, part of which comes from the strobe line and clock buffers.

A fixed trip with blanking that ends about 150 ps after the last detection (attempt 12) follows no return lobe at any corner, because the blanking removes the return lobe by time. It still misses for the same margin at rest. The 12 mV that the coil holds between lobes and the stage offsets reach the detectors with about ten times the gain at DC, so one detector of a mismatched sample rests at or past its trip. It was not kept, because its slower path also moved the slow strobe to the next copy of the eye and failed the window row there.
