# lane_logic: drift check flagged as a ring step time-out

In the same private testbench the first drift check stopped the sequencer with status 0x0e (time-out of the ring reference step). The drift check reuses the ring step, and its step timer was not cleared on entry from the trained state, so it carried on from the reference count taken at the end of training and reached the 300-cycle limit. The timer is now cleared when the drift check starts, and the run then ended in exactly one retrain.
