# nrz_latch: gate via too close to a narrow device's strips

A gate via1 centred 0.07 um above the top gate bar leaves 0.215 um of Metal2 space to the source and drain strips of a device 0.35 um wide or more. The strips of a 0.3 um device are drawn 0.29 um tall whatever the width, so the space shrank to 0.19 um and KLayout reported M2.b (0.21 um) on XMKN1, XMKN2, XMKP1 and XMKP2. Every gate via in the cell now sits 0.1 um off its bar, on the top bar for the nmos row and on the bottom bar for the pmos row, which leaves 0.22 um.
