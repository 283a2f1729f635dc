# StrongARM offset moved by unequal trim segments

A step on the inp side moves the flip point about 0.6 times as far as a step on the inn side (8 mV against 14 mV at code 7, typical, nominal devices), so the inp segments were made 1.5 times wider to even out the two ranges. The offset bench then found most comparators at trim +15 with residuals of up to 15.75 mV at typical, because the wider segments hang more junction on dp even when they are switched off, and a slower dp shifted the comparators by roughly -10 to -15 mV. The segments are equal on both sides again, so the step differs with the sign. A 4u tail switch for the sign was also tried to save energy, and it compressed the inp side's top codes until one comparator in three samples ran out of range (6.75 mV left at trim +15), so the sign switches stay 12u.
