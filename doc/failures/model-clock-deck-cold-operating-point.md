# model bench: the clock path deck found no operating point cold at the high supply

The drift run puts the model bench at typical process, -40 C and 1.26 V on both dies (cold_high). There the forwarded clock path deck stopped before its first time step: dynamic and true gmin stepping and source stepping all failed, and the transient operating point ended with "Timestep too small" at the transmitting die's package (`build/drift_run/cold_high/spec/model/cold_high/clock/deck.log`). The deck holds the strobe line at code 0, where every load plate sits behind an off switch with no DC path, as in the supply deck that already carried a shunt for the same reason. The same deck with `rshunt=1e12` added ran through. A shunt on every deck of the drift run instead made the pulse deck stop at its first time step at the transmitting die's ground bond, so the shunt is now on the clock path deck alone, at every corner.
