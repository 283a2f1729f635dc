# lane_logic: fast offset case judged the trim without the threshold at code 0

Once the stand-in added the comparator's threshold at code 0 (4.96 mV on the fast table) to every threshold, the fast_offsets case missed on every seed: comparator 0, with 11 mV of offset, kept trim magnitude 0, and the case reported 11 mV left. Calibration runs at threshold code 0, so the sign-magnitude search drives the offset plus the trim less the threshold at code 0 towards zero. For comparator 0 that was 6.0 mV before any trim, and one trim step of 7.4 mV would have overshot it, so the search rightly kept magnitude 0. The case added only the offset and the trim.

The case now judges the flip point at code 0 (offset plus trim less the threshold at code 0), which is the figure that the offset bench measures against its 10 mV row. Comparator 0's offset in the copied fast table is now 16 mV, so that an untrimmed comparator still lands outside the limit, as the case's premise requires. The worst flip point over eight seeds is 5.4 mV (`build/runs/logic_final`).
