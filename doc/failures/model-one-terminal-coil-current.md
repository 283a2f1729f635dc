# Model: coil current taken at one terminal

Judged on the lane's own stimulus, the model's eye at slow was 85 ps against the 290 ps folded from the lane at the 24 mV threshold, while typical and fast agreed within 5%. The model's received pulse rings after its return lobe: at slow, width code 0, it gives +26 mV at 1.26 ns and -18 mV at 1.45 ns after the data edge, where the model bench's own transient of the same transition gives 4 and -4 mV. That ringing falls into the quiet UIs above the threshold.

The model multiplies the current at the coil's tx_p terminal by a transimpedance measured with an ac current in series with tx_p and an idle bridge holding tx_n. The bridge drives both terminals, and at slow the currents at tx_p and tx_n differ by up to 3.2 mA of a 7.7 mA peak, because tx_n swings up to 0.58 V and part of the current charges the coil's capacitance to ground. The comparators' state does not change the transimpedance by more than 1%.

The current at both terminals, each through the transimpedance from its own terminal with the bridge removed, matches the transient pulse within 2.2 mV rms at every corner, and the slow eye agrees within 2.9% (attempt 3 in "Model against transistors on the sampling window").

The model bench's pulse run now records the current at tx_n through its own 0 V source, and its small-signal run measures the transimpedance from each terminal of the victim's and of the first aggressor's coil with that coil's bridge removed and every other bridge holding its coil, as in the lane. The model sums the two terminals' responses for the victim and for each aggressor, and refuses figures that hold one terminal.
