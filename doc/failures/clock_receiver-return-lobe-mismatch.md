# clock_receiver: return lobe fires the detectors under mismatch

The clock path was run on the kit's mismatch models, 20 fixed seeds a corner (bench `clock_mismatch`). In 2, 1 and 2 samples at typical, slow and fast, every ck edge of one sense came more than a UI after its main lobe, and one slow sample never toggled ck at all. The even/odd spacing error was above 50 ps in 11, 12 and 8 samples (worst 485 ps, typical sample 19, `build/runs/cm_before_typ`). In slow runs ck_even or ck_odd skipped periods in 6 samples, because the strobe line shortens the short half period further.

In typical sample 19 the first-stage outputs rest about 24 mV apart and the second-stage outputs 87 mV apart. The input of the receiver rests between lobes at about 12 mV, with the sign of the return lobe. After the falling edge's 40 mV return lobe this holds ap above tapn, so the set detector fires on the return lobe and not on the next main lobe. Both gain stages saturate on the main lobe, and gain control never takes current at typical (pk stays under pkr). The return lobe is therefore kept below the trip only by the chain's small-signal gain, with about 40 mV of margin at the detectors even on the nominal netlist, and a few mV of input-referred mismatch removes that margin.

A fixed trip at the input made the chain too slow for 100 ps lobes at slow, and AC coupling between the stages or blanking by time each met the nominal benches but kept the same margin at rest (attempts 1 to 12 in `doc/attempts/clock_receiver_mismatch.md`).

The fix keeps the gain-controlled receiver and takes the offset out at its input gates with two slow loops. The first biases each gate from the opposite tap through a low-pass whose capacitor sits across the pair, so the mean output difference of both stages is held near zero while the common mode settles at once. The second low-passes the two detector outputs, which rest in their linear range, and shifts the gates away from the detector that rests nearer its trip, which takes out the detectors' own offsets as well. With both loops no ck edge comes more than a UI after its main lobe and no comparator clock stalls at any corner (attempt 18). The spacing errors that remain above 50 ps (1 and 5 samples at typical and slow, runs `/work/runs/cm_final_CORNER`) come mostly from the strobe line and clock buffers at long codes. The loops cost part of the slow corner's sensitivity: its threshold probe trips at 102.7 mV (87.7 mV before) against its own 122 mV main lobe, and the path is 16 ps slower there, which moved the trained slow strobe from code 3 to the next copy of the eye at code 23, where the window row holds by 0.007 UI.

Two side effects were found on the way. A resistor hung directly on a detector output adds enough capacitance to that weak node to raise the slow probe trip by 23 mV, so each detector output reaches its resistor through a narrow pmos. A loop capacitor from each low-pass node to vss left the common mode unsettled after the bench's 48 ns start-up transient, so the capacitors sit across the pairs.
