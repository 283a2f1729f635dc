# lane_logic: coarse sweep timed out after a transmitter reset

A transmitter reset during the coarse sweep (logic testbench, case tx_reset_training) restarted training with the strobe at code 48, and the new coarse sweep timed out with status 0x04. Each coarse code took 46 cycles (a cycle to choose the code, a cycle to start the meter, 4 strobe steps, 8 settle cycles and 32 words), and the first code added 48 single-code steps down from code 48, which together passed the 760-cycle limit. Each sweep step now starts its next measurement in the cycle the last one ends, and the coarse limit is 840 cycles, above the longest normal sweep of about 780 cycles.
