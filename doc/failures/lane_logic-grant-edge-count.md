# lane_logic: errors counted in the cycle the grant fell

After a drift retrain in the private two-die testbench the error register read 5 on a clean link. The error counter was enabled by a registered count of cycles since the grant last changed, which still read its full value in the cycle the synchronised grant fell. In that cycle the alignment word was no longer skipped, and the word after it, whose check it spoils, was counted. The counter now also requires the grant to equal its value of the previous cycle.
