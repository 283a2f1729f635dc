# Lane: early edge of the fast eye lies below strobe code 0

The transistor bathtub at fast found no error at strobe code 0, so the lane's early eye edge could not be reached. Code 0 puts the aperture 125 ps before the model's eye centre, which is 14 ps outside the model's noiseless eye (222.6 ps at the trained 88.0 mV). Codes 0 to 16 carried 254 PRBS7 bits each without an error, and code 17 gave 9 errors. The late edge therefore agrees with the model within one code (about 15 ps), and the early side stays open.

The cause is the one in "Lane: no whole copy of the eye at the fast corner". The clock path's fixed delay puts the early copy of the eye against the start of the strobe range, and the range is too short to hold the next copy whole. Training ends at code 8, 113 ps above code 0, so the part of the eye before code 0 can be neither measured nor used from this copy. The fix belongs to the clock path's delay or to the strobe line's range and is not made yet.

The figures come from the transistor lane with the extracted front end (decks written by benches/bathtub.py on the lane bench run of the CI run of commit fc820b3, sweep folder build/bathtub/fast/sweep), and the eye from the model on that run's block figures.
