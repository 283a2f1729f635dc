# deserialiser: samplers clocked next to their data transition

The whole lane at slow with the trained codes (strobe 3, threshold 3, width 1, tx_code 7, trims +1 on all four comparators), with transistor aggressor transmitters, lost one of 262 PRBS7 bits while nrz was right at every bit. Over the run the samplers' own data input (data_n) changed only 44 to 100 ps before the sampling edges of ck0 to ck270, and the ck90 sampler that lost the bit saw 76 ps and left its master node at 0.58 V. The same lane with the trims from calibration on the extracted front end made no error with the same timing.

The clock buffers place the quarter-rate phases 150 ps clear of nrz changes 150 to 550 ps after a strobe edge at the deserialiser's port, and rx_clocking checked only that. The deserialiser then delays its data by 156 to 160 ps at slow through the select pass gate and the sampler driver, while its samplers took the port phases directly. A sweep of nrz past the ck90 edge (sampler_window bench) shows that the sampler needs its data 153 ps before its clock edge at slow and none after it, so the samplers worked inside their own setup.

Each phase now passes four inverters inside the deserialiser (145 to 165 ps at typical, 209 to 234 ps at slow), which is the data's own delay plus about 45 ps, and all the flip-flops and the nibble clock run on these local phases. rx_clocking and the lane check the samplers' setup and hold on data_n against the local phases (rows deserialiser_data_setup, deserialiser_data_hold, lane_data_setup and lane_data_hold). In rx_clocking the swept setup at slow went from 41.9 to 252.1 ps and the hold from 318.0 to 102.3 ps.
