# nrz_latch: gate bars and narrow contacts under the Metal1 area

The kit's generator puts a Metal1 bar 0.26 by 0.16 um on each end of a single finger, and a 0.3 um finger gets end contacts whose Metal1 is 0.3 by 0.21 um. All of these are under the 0.09 um2 minimum, and the maximal KLayout deck reported 34 M1.d errors, one for every gate bar and narrow contact in the cell, including the bars that carry a via1. Each single finger's bars are now grown 0.2 um away from the device, and the end contacts of the 0.3 um devices 0.15 um outwards, which clears M1.d without bringing any Metal1 within 0.18 um of a neighbour.
