# StrongARM threshold step shrank with the raised common mode

Raising the input common mode to 0.65 of the supply tripled the pair current, so the threshold bank's 16 uA a unit at l=1.15u moved the threshold by about 1 mV a code instead of 4.4 mV. The bank devices are now l=0.75u, which gives 4.8 mV a code at typical (3.6 at slow, 5.7 at fast) over codes 0 to 8, and the auxiliary tail is 10u so that the top codes still drop little across it.
