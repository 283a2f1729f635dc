# Model against transistors on the sampling window

The specification asks the model and the transistors to agree within 20% on the sampling window. The lane bench compares the model's noiseless eye (tau_j and N at zero, crosstalk and ISI in) with the eye folded from the lane's comparator input, both at the threshold that the logic trained on the model. The lane's eye is the longest run of strobe offsets at which every transition UI of its three PRBS7 runs (255 bits, every 7-bit pattern) has its lobe beyond the threshold and every quiet UI stays inside it.

| Attempt | Change | typical | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | first comparison: the model's worst ISI over all bit patterns with alternating transitions and its worst crosstalk over every aggressor phase and pattern, against the lane with its two aggressors at one fixed phase | model 170 ps, lane 220 ps, 22.7% | model 16 ps, lane 290 ps at 24 mV, 94.6% | model 215 ps, lane 247 ps, 13.0% | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast`, the eye folded from its saved runs |

The main-lobe peaks agree within 3% at every corner (the peak_agreement row).

At slow the logic trained the threshold at its floor, code 4 (24 mV), where the model's worst quiet level (the ISI of a UI without its own transition plus 13.7 mV of crosstalk) reaches the threshold over most of the UI. Without crosstalk the model's eye at that threshold is 100 ps. The lane's aggressors add far less at their one phase, and the lane carried its 255 bits with no error at that threshold. The model's own trained threshold at slow is code 9 (47.6 mV), where it gives a 136 ps eye.

A next attempt should judge the two at the same crosstalk: either the lane with its aggressors swept over phase, or the model with the lane's aggressor phase for the comparison alone. The row stays in `signoff/pending`.
