# PRBS7 errors at the slow corner

The specification's row prbs_corners allows no bit error in the transistor lane at any corner. Typical and fast carry 254 PRBS7 bits with no error; slow does not yet.

| Attempt | Change | Errors at slow | Run |
|---|---|---|---|
| 1 | first lane as it stands: first-cut StrongARM, second-cut transmitter and clock receiver, second-cut strobe line; width code 0, strobe and threshold codes by the lane bench's procedure | 52 of 254 | CI run of commit ad34013 (`.ci/run`, lane bench at slow) |

At slow the main lobe at the comparator input is 61 mV and flat for only about 120 ps, the StrongARM needs about 340 ps to decide at 10 mV, and the clock receiver's delay exceeds a UI. The front-end bench at slow showed the same miss (20 errors in 60 bits) before the lane ran.
