# StrongARM trim range short in the wired front end

In the offset bench on one rx_frontend, the trim reached about two thirds of what the same comparator reaches on ideal inputs (24 mV against 36 mV at slow with 0.75u fingers), and its reach grew little with wider segments (31 mV with 1u fingers, 35 mV with 1.5u). The untrimmed offset there has a sigma of 7.45 mV at slow, so 5 sigma is 37 mV. The segments and their switches draw charge from rx_p and rx_n, and the trimmed comparator's own kickback through the 120 ohm legs, which grows with the segments switched in, is the likely cause. Wider switches shortened the reach further (23 mV with 3u switch fingers on 1u segments), and switches as wide as 1.5u segments reached 46 mV, but their first step left residuals of up to 9.1 mV at typical. The 1u fingers with 2u switches stay, at 4.2 sigma at slow, and the trim is open against its 5 sigma target there. The record is in "Trim range of the StrongARM in the wired front end".
