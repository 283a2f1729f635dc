# lane_logic: threshold step timed out at slow, one probe short

With the thermometer-driven strobe line, the model bench at slow puts the main lobes of both edges at strobe codes 0 to 4, 21 to 25 and 42 to 46 (21 codes a UI), and the logic's training stopped in the threshold step with status 0x06. The model's eye is no narrower than with the decoded line (141.6 ps noiseless, window 0.105 UI). A monitor on the sequencer in the training testbench showed the cause. At the threshold floor (code 4, 21 mV) no coarse code was clean, because the quiet band of crosstalk and ringing reaches the floor at slow, so the coarse step fell back to the code with the fewest errors (code 0, 4 error words). The threshold search at code 0 then found codes 4 and 5 dirty and 6 clean, and its binary search upward had reached code 11 when the 400-cycle time-out fired, one probe before the end. Copies of the bench's slow table with every cursor moved by whole codes train for moves of 2 and 3 codes later and of 5 and 10 codes earlier, where fewer floor codes are dirty, and time out for no move and for a move of 5 codes later. The line's delay was not tuned to dodge this. The 400 cycles of the plan's training table had left out the strobe's walk back from the last coarse code (60) to the best one, one code a cycle, which took 60 of them here. The threshold step's time-out is now 640 cycles, which covers that walk and twelve probes of about 42 cycles, so up to six dirty codes above the floor before the five-probe search. The same slow table then trains in 3911 cycles (strobe code 1, threshold code 9), with `python3 benches/training.py` on the model bench's table and the bench's registers. A normal training takes no longer, and a transmit code too weak for the floor is flagged 240 cycles later.
