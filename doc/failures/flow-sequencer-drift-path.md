# Flow: the sequencer's drift check misses setup at the slow corner

The routed lane logic misses setup on clk_word at the slow corner (1.08 V, 125 C, 5% derate) by about 0.3 to 0.4 ns with the flow's own RCX parasitics. Every failing path starts at `ring_synchronizer.destination` and ends on the sequencer's state registers (`phase`, `index`, `best_length`, `run_length`, `step_timer`). In one clk_word cycle, lane_sequencer turns the synchronised ring count from Gray code into binary, subtracts the start count and the reference, compares the magnitude with the drift limit and uses `drifted` in its next-state logic. That is about 30 gates and 6.5 ns of data path. The fast corner has 1.5 ns of setup slack, and hold is met at both corners.

The flow settings recover a few tenths of a nanosecond (lower utilisation, slow-corner synthesis, larger setup margin) but do not close it. The fix belongs in the RTL: register the binary ring count or `drifted` one cycle before the window ends, which the window counter already knows in advance. Until then the flow bench's setup row stays failed.

Fix: the sequencer registers the binary ring count, its change since the window's start, and the drift decision, one stage each, and the window's end waits two more cycles so that the count still spans 256 cycles. The reference and the drift check read the same stage. The flow bench then met setup with 0.051 ns at slow and 1.498 ns at fast (`signoff sim signoff/echocoil.toml flow --out build/flow_run` on commit a7bddec, and the CI run of commit fc820b3 with the same figures); the worst paths are now the combinational register read and the ring counter's increment. The logic bench passed its 22 cases on the change.
