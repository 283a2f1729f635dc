# lane_logic: fine training landed on a piece of the typical eye

With the falling transition's response in the model's typical table, the fine sweep trained at code 24, on the late edge of an eye whose clean span runs from code 18 to 25. The coarse sweep had chosen code 16, on the eye's early edge, where the threshold search found a top of only code 8. The fine sweep then ran at code 6 (37 mV), and at that threshold the quiet input in the middle of the eye cut the clean codes into runs of 3 to 5. At code 20 the return lobe of a falling transition two UIs back is still 28 mV (against 7 mV for a rising one), and with 12.4 mV of crosstalk the quiet input reaches 40 mV.

After the first sweep and the threshold re-centre, the logic now sweeps once more at the re-centred threshold and re-centres again. The typical table then trains at code 21 and threshold code 10, in the middle of the clean span. The second sweep adds about 1700 cycles at most, and training ends within 6200 cycles at every corner, under the 7812-cycle (50 us) limit. Retrains after drift start from the trained threshold and sweep once.

Before the table carried the falling response, the stand-in saw a falling transition as the exact negative of the rising one, so the eye it presented was centred 2 codes early (code 19 where the model's window was codes 20 to 23), and training followed it.
