# Model against transistors on the sampling window

The specification asks the model and the transistors to agree within 20% on the sampling window. The lane bench folds its comparator input from each bit's start at the serialiser output and takes the eye at the threshold that the logic trained on the model: the longest run of strobe offsets at which every transition UI of its PRBS7 runs has its lobe beyond the threshold and every quiet UI stays inside it. The model is judged on the same experiment. Its transition responses are superposed at every edge of the victim's and of each aggressor's pulse generator input (the lane's bits, seeds and phase), and the sum is folded and judged as the lane's input is. This gives `model_lane_stimulus_eye_ps`, from which `window_error_pct` is taken. The model's worst-case eye over every bit pattern and aggressor phase still sets the window row and is printed beside it as `model_eye_ps`.

| Attempt | Change | typical | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | first comparison: the model's worst ISI over all bit patterns with alternating transitions and its worst crosstalk over every aggressor phase and pattern, against the lane with its two aggressors at one fixed phase | model 170 ps, lane 220 ps, 22.7% | model 16 ps, lane 290 ps at 24 mV, 94.6% | model 215 ps, lane 247 ps, 13.0% | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast`, the eye folded from its saved runs |
| 2 | the model's prediction of the lane's own runs: the victim's serialiser edges and both aggressors' PRBS7 edges at their phase, superposed from the model's transition responses and folded as the lane's input is | model 211.8 ps, lane 220.1 ps, 3.8% | model 85.3 ps, lane 290.2 ps at 24 mV, 70.6% | model 235.0 ps, lane 246.5 ps, 4.7% | the lane bench's own code on the saved runs of attempt 1, with the aggressors' inputs rebuilt as described below |
| 3 | the current at both coil terminals and the transimpedance from each terminal with the bridge removed, in place of the current at tx_p through a transimpedance measured against an idle bridge | model 236.1 ps, lane 220.1 ps, 7.3% | model 298.7 ps, lane 290.2 ps, 2.9% | model 245.5 ps, lane 246.5 ps, 0.4% | the same saved runs, judged by the lane bench's own code against the figures of `signoff sim signoff/echocoil.toml model --corner CORNER` at each corner, whose decks now make the measurements described below |
| 4 | none to the model: attempt 3 judged by the lane bench itself, on the lane as it now stands (two PRBS7 runs of 127 bits) with the logic trained on the two-terminal model | model 281.8 ps, lane 264.1 ps at 60.6 mV, 6.7% | model 278.1 ps, lane 270.4 ps at 39.9 mV, 2.8% | model 234.0 ps, lane 236.3 ps at 88.3 mV, 1.0% | `signoff sim signoff/echocoil.toml lane --corner CORNER`, one corner at a time |

The main-lobe peaks agree within 4% at every corner (the peak_agreement row, 3.0%, 2.9% and 4.0% in attempt 4).

## Attempt 2

The runs of attempt 1 did not save the aggressors' pulse generator inputs, so their edges were rebuilt from the PWL sources plus the kit buffer's delay in the model bench's pulse run, less 6 ps. A rerun of the typical corner's first run with those inputs saved placed them 5 to 8 ps earlier than the pulse run's delay, because the pulse run loads its buffer with 5 fF more, and gave the same eye within 0.1 ps. The lane deck now saves `aggressor1_din` and `aggressor2_din`, and the bench takes the launches from them.

Each edge is placed where its input crosses half the supply, and not on the bit grid, because the serialiser's edges move by up to 15 ps with the pattern. On the grid the model's eye came out 3 to 13 ps wider.

At typical and fast the model now agrees within 5%. At slow the logic trained the threshold at its floor, code 4 (24 mV), and the model's quiet UIs rise to 20 to 41 mV between 440 and 800 ps into the UI, where the lane's stay under 8 mV.

## What closes the slow eye

The model's received pulse rings after its return lobe, and the transistors do not. At slow, width code 0, the model gives +26 mV at 1.26 ns and -18 mV at 1.45 ns after the data edge. The model bench's own transient of the same transition gives 4 and -4 mV, and a return lobe of -117 mV against the model's -137 mV. The ringing lands 460 ps into the next UI, in the quiet UIs, above the 24 mV threshold. Replacing only the model's victim responses by that transient brings the three corners to 0.4%, 3.4% and 1.4%, so the superposition, the crosstalk at the lane's phase and the fold are right and the pulse shape is not.

The model multiplies the current at the coil's tx_p terminal by a transimpedance measured with an ac current in series with tx_p while an idle bridge holds tx_n. In operation the bridge drives both terminals. At slow tx_n swings up to 0.58 V, and the currents at the two terminals differ by up to 3.2 mA of a 7.7 mA peak, since part of the current charges the coil's capacitance to ground. The comparators play no part, since the transimpedance with the comparators in reset, evaluating or halfway through the aperture differs by under 1%.

## Attempt 3

The pulse deck was rerun at each corner's lane width code with a 0 V source at tx_n, and the small-signal deck with each coil (the victim's and the first aggressor's) driven by an ac current at either terminal with its own bridge removed and every other bridge connected, as in the lane. The sum of the two terminal currents through their own transimpedances matches the transient pulse within 1.6 to 2.2 mV rms at every corner, against 4 to 15 mV for the one-terminal model, and the ringing after the return lobe goes (3 mV against 4 mV in the transient at 1.26 ns at slow).

Every corner then agrees within 8%. At typical the model's eye is 16 ps wider than the lane's, mostly on its late edge, where the lane's lobe falls about 20 ps earlier. About 6 ps of that comes with the two-terminal aggressor response, whose crosstalk is smaller (the one-terminal aggressor response gives 231 ps), and the rest from the victim's response, which still differs from the transient by 2 mV rms. The worst-case eye at the lane's threshold moves to 208, 282 and 241 ps, and the worst crosstalk C falls from 15.7, 13.7 and 15.8 mV to 8.6, 7.1 and 11.1 mV. Part of that fall comes from the two-terminal drive and the rest from the victim's transmit coil, which its bridge now closes as in the lane, so it carries the current that the aggressor induces in it. At the model's own training the window at the CI run's width codes would be 0.290, 0.259 and 0.287 UI (0.198, 0.098 and 0.255 UI with one terminal).

The model bench now makes these measurements itself. Its pulse run records the current at tx_n through a 0 V source of its own, and its small-signal run drives each terminal of the victim's and of the first aggressor's coil with an ac current from ground, one terminal in each of two .ac runs, with that coil's bridge removed and every other bridge holding its coil (`.options rshunt=1e12` gives the floating coil its DC path). The model sums the two terminals' responses for the victim and for each aggressor, and refuses figures that hold one terminal. On the saved runs the bench's figures give 7.3%, 2.9% and 0.4%, against 7.4%, 2.9% and 0.4% from the decks run outside it. At the model's own training the bench gives a window of 0.310, 0.281 and 0.285 UI at typical, slow and fast (width codes 3, 1 and 3) and a worst crosstalk C of 9.3, 8.3 and 11.1 mV. The lane bench itself (attempt 4) trains the logic on the two-terminal model, at width codes 3, 1 and 3 and threshold codes 9, 7 and 12 at typical, slow and fast, carries its 254 bits without error at every corner and reports a window_error_pct of 6.68, 2.83 and 0.96, so the row is met at every corner.
