# hbridge: step gates too slow at the slow corner

The pull-downs that slew the gates of steps 1 and 2 were 3 um and a 4 um stack. Their own resistance, not the rppd, set the slew, so at slow the slew was slow and the segments it drives were weak as well. At slow the step 2 gate was still above 0.5 V when the pulse ended, and the main lobe at the comparator input was a 64 mV hump followed by a 40 mV shelf, above 80% of its peak for only 129 ps (tx_pulse with the front end as load, slow, width code 0).

Wider pull-downs raised the slow lobe but moved the typical peak to the end of the pulse, because the stack-limited slew is much faster at typical. A 6 um stack gave 74 mV and a 232 ps span at slow, but 119 mV peaking at the end of the pulse at typical, for 0.9 pJ more a transition. Pull-downs of 12 um with an rppd in series, meant to make the slew follow the passives, left the step 2 gate near 0.6 V at the end of the pulse at slow, with 1.0 and 1.8 kohm alike, and the lobe spanned only 143 ps (private copy of the tx_pulse deck).

Step 1 now has a 6.5 um pull-down and step 2 a 5 um stack. At slow the lobe is 74 mV and stays above 80% of its peak for 187 ps. At typical it is 110 mV for 200 ps, and a transition costs 0.6 pJ more than before.
