# strobe_line: rise and fall delay parted with code

The first thermometer-driven line kept the stages of the decoded line (stage pmos 0.9 um, driver pmos 1.6 um). At slow its rising delay exceeded the falling one by 10 ps at code 0 and by 26 ps at code 63, over the 20 ps that the even and odd strobes may differ. The runs were fresh runs from the operating point at codes 0 and 63 with the clock buffers as load. A stage pmos of 1.0 um cut the growth with code to 6 ps, and a driver pmos of 2.4 um took out the offset at code 0. The line now differs by at most 6.0 ps at slow, 4.0 ps at typical and 2.7 ps at fast over all 64 codes.
