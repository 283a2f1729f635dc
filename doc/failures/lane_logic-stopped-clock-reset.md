# lane_logic: ring counter never reset while its clock was stopped

The first drift check in a private testbench (two lane_logic instances on the synthetic typical table, ring made 6% faster after training) never started a retrain. The ring count read unknown, because the ring domain's reset synchroniser had no clock edge during reset and the reset, held low from time zero, gave its asynchronous input no falling edge either. It then left reset on the first ring edges without ever clearing. The forwarded-clock domain had the same exposure. Every domain other than clk_word now takes its asynchronous reset from the word domain's synchronised reset, which always falls on a clk_word edge, so a domain whose clock is stopped is still cleared.
