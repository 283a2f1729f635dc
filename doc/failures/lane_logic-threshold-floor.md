# lane_logic: threshold step timed out at the fast corner

On the model's fast table the lane logic stopped with status 0x06, a time-out of the threshold step. The coarse sweep chose code 4, and the threshold step then measured the floor (code 4, 24.7 mV) eight times without a clean result. At code 4 the return lobe of the transition two UIs back (12.7 mV) and the worst crosstalk of both aggressors (15.5 mV) put the quiet input at 28.2 mV, above the floor, so the floor could never pass, although the clean band ran from code 5 to code 18. The threshold step required the floor itself to be clean before it searched for the top of the eye.

The threshold step now starts at the floor and moves its lower bound up one code each time the measurement there is dirty, then searches for the highest clean code above it. The threshold used for word alignment and the first fine sweep is the middle of that clean band. A transmit code too weak for the floor is clean at no code, so the step still retries until its time-out (case weak_code). At fast the step now ends at the threshold band 5 to 19 in 7 measurements, within its 400-cycle limit.

With other noise seeds no coarse code was clean at the floor, and the fallback to the code with the fewest error words chose code 16, where the latch never moved. A run of zeros checks clean in the self-synchronising checker, so that dead code read as the best one and the threshold step timed out on it. The fallback now leaves out every code that showed a run of zeros.
