# lane_logic: drift retrain ended on the copy of the eye one UI away

On the bench's synthetic slow table (22 codes a UI) the lane trained at strobe code 12 with slip 2. When the table moved by +13 codes during traffic, the drift retrain ended at strobe 19 with slip 2 (logic testbench, case slow_drift_slower). rx_word then matched tx_word only 119 words late, which is the same PRBS7 stream shifted by one bit, and the checker read 0 errors because it skips the words around the alignment word. A move of -12 codes ended at strobe 21 against an eye centred at 24 (case slow_drift_faster), because the sweep's window cut the eye.

The retrain searched within half a UI of `aligned_code`, which was set at word alignment and never moved by a fine pass. Both moves are larger than half a UI, so the copy one UI away lay nearer the old code than the eye itself. Letting `aligned_code` follow the trained code was not enough. With the slip kept whatever the sweep found, the +13 case still ended at strobe 20 with rx_word 119 words late, because the eye's position cannot tell a move of +13 codes from one of -9.

`aligned_code` now follows the trained code at the end of every fine pass, and a sweep whose best run is cut by its own window is repeated once around what it found. Before the threshold re-centre the sequencer looks for the alignment word in the words at frame positions 127, 0 and 1. Where it is found a bit early or late, the slip moves by one bit and the sweep is repeated around the copy. The +13 case now retrains to strobe 20 with slip 1 and the -12 case to strobe 24 with slip 2, both with rx_word equal to tx_word over 1024 words. The check adds about 50 cycles to each fine pass, and a typical bring-up takes 5971 cycles (5865 before).
