# model bench: the clock buffers' input stage found its switching point from one side only

With the strobe line's jitter taken at the trained strobe code, the receive stage deck at slow failed at code 23: the upward DC sweep of the clock buffers' input stage found no operating point at its first point, so no bias was written and the bench stopped. Running the sweeps downward found it there, but at code 3 (the hbridge_unit fault's trained code at slow) the downward sweep failed at its top, its failed solution poisoned the stages after it, and one stayed in a transient operating point for over 20 CPU minutes in a CI run, which was stopped. Each sweep now runs upward and, where its measure finds no crossing, downward in a circuit read afresh (reset) with that stage's pins set again. A failed meas keeps its vector's value only where that vector lies in the sweep's own plot, so the sentinel is set just after the sweep, and a copy of a missing vector would be an error that voids the run. Both codes now run in about 110 CPU s.
