# model bench: the trim ramp ran out of span at fast on the extracted front end

The lane bench at fast stopped in the model bench's ramp run: "comparator reset_odd at threshold code 1: the comparator decided the same way over the whole sweep". The odd comparators carry six trim steps against the even ones, and on the extracted front end a step on the inn side measured 6.6 mV at slow against 3.75 mV on the schematic (4.5 and 4.3 mV on the inp side). At fast the cold coil gives a fifth less input, so six such steps and the threshold code put reset_odd's flip beyond the 46 mV that the 60 mV span reached. The span is now 90 mV, which covers six steps of up to 9 mV with the threshold code at every corner and keeps a decision every 1.8 to 2.4 mV of ramp.
