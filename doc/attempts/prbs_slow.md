# PRBS7 errors at the slow corner

The specification's row prbs_corners allows no bit error in the transistor lane at any corner. Typical and fast carry 254 PRBS7 bits with no error; slow does not yet.

| Attempt | Change | Errors at slow | Run |
|---|---|---|---|
| 1 | first lane as it stands: first-cut StrongARM, second-cut transmitter and clock receiver, second-cut strobe line; width code 0, strobe and threshold codes by the lane bench's procedure | 52 of 254 | CI run of commit ad34013 (`.ci/run`, lane bench at slow) |
| 2 | balanced up and dn paths and a 74 mV lobe, a StrongARM that decides in 280 to 310 ps at 10 mV with a divider termination at 0.65 of the supply, third-cut strobe line; codes from the logic trained on the model (strobe 0, threshold 4, width 0) | 0 of 255, met | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast` before the CI run |

In attempt 1 the main lobe at the comparator input at slow was 61 mV and flat for only about 120 ps, the StrongARM needed about 340 ps to decide at 10 mV, and the clock receiver's delay exceeded a UI. The front-end bench at slow showed the same miss (20 errors in 60 bits) before the lane ran.
