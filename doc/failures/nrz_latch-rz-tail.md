# nrz_latch fought its own reset after an isolated one

The first latch merged the four comparator outputs with no clock. The comparator outputs take 200 to 350 ps to return to zero after their clock falls, so after a 010 on an even UI set_even was still high when reset_odd fired. The latch inputs overlapped for 217 ps, the 3 um set pmos held nrz near 1 V against the reset stack, and nrz fell 319 ps after the reset (frontend_pattern at typical, run on a private copy of the deck with the same blocks). Each output is now gated with its own clock inside the latch (ports ck_even and ck_odd added), and the same run gives 76 ps from reset to nrz with no bit errors.
