# nrz_latch: nrz coupled to setb and hold

In the first layout the Metal4 risers of setb, nrz and hold stood side by side, 0.6 um apart, at the right of the cell, and every channel ran the three tracks next to each other from the devices to the risers. The extraction gave nrz 15.5 fF of wiring, 4.9 fF of it to setb and 4.3 fF to hold. Both nets swing against nrz, so these couplings count close to double on its edges. Each riser now stands among its own net's devices, nrz's tracks are kept away from setb's and hold's, and the extraction gives nrz 8.1 fF in total (0.3 fF to setb and 1.2 fF to hold), with the cell 1.8 um narrower.
