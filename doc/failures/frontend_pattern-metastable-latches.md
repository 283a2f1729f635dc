# frontend_pattern: latches at their balance point charged the termination's current

The bench read the termination's bias current from the front end's whole supply before the clocks start. On the extracted front end this read 264 uA at slow against 51 uA on the schematic. The operating point had left nrz at 0.94 V and the comparators' decision latches at their balance point, where the keeper and the NOR latches draw 145 uA and 70 uA; a noiseless transient keeps them there until the first decision. Which balance point the operating point finds is chance, and the schematic's had fallen on the rails. The bench now senses the termination's own supply pin, and the comparators and the latch take vdd_rx directly.
