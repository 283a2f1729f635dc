# lane_logic: calibration takes out the threshold at code 0 at slow

On the slow table of the model bench run a6_slow (commit cde61a5), every comparator trained to trim +1. The threshold at code 0 there is 6.28 mV and the trim step 5.78 mV. Calibration runs at threshold code 0 with a quiet line, so each comparator first decides low, and the sign-magnitude search keeps every trim bit that leaves it low: +1 leaves the flip point at 0.49 mV. After the trims, code 3, the floor counted with the threshold at code 0, sits at about 17.2 mV rather than 23.0 mV. At typical and fast the threshold at code 0 (4.9 and 5.0 mV) is less than one trim step (6.1 and 7.4 mV), so the trims stay at 0 and it stays in every threshold.

Nothing was changed. The sequencer calibrates at code 0 whatever the front end, and the offset bench runs its transistor front end at code 0 as well, so the stand-in shows the effect that the lane would have. Where the threshold at code 0 exceeds a trim step, the floor's 20 mV holds only before calibration, and the model's threshold in mV does not include the trims either.
