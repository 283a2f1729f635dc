# PRBS7 errors at the slow corner

The specification's row prbs_corners allows no bit error in the transistor lane at any corner. Typical and fast carry 254 PRBS7 bits with no error; slow does not yet.

| Attempt | Change | Errors at slow | Run |
|---|---|---|---|
| 1 | first lane as it stands: first-cut StrongARM, second-cut transmitter and clock receiver, second-cut strobe line; width code 0, strobe and threshold codes by the lane bench's procedure | 52 of 254 | CI run of commit ad34013 (`.ci/run`, lane bench at slow) |
| 2 | balanced up and dn paths and a 74 mV lobe, a StrongARM that decides in 280 to 310 ps at 10 mV with a divider termination at 0.65 of the supply, third-cut strobe line; codes from the logic trained on the model (strobe 0, threshold 4, width 0) | 0 of 255, met | `signoff sim signoff/echocoil.toml lane --corner typical,slow,fast` before the CI run |

In attempt 1 the main lobe at the comparator input at slow was 61 mV and flat for only about 120 ps, the StrongARM needed about 340 ps to decide at 10 mV, and the clock receiver's delay exceeded a UI. The front-end bench at slow showed the same miss (20 errors in 60 bits) before the lane ran.

## Deserialiser sampling at the trained codes

The slow lane at the trained codes lost one bit in 262 with the samplers' data input changing 44 to 100 ps before their edges (failure note "deserialiser: samplers clocked next to their data transition"). Each attempt below moves the samplers' clocks inside the deserialiser and is judged on rx_clocking's swept setup and hold at the samplers (limits 225 and 75 ps, 215 and 65 ps while the attempts ran). Every run is `signoff sim signoff/echocoil.toml rx_clocking --corner CORNER --out build/runs/NAME`.

| Attempt | Change | Setup and hold at slow | At the other corners | Run |
|---|---|---|---|---|
| 0 | samplers on the port phases | 41.9, 318.0 ps | typical 111.4, 264.2 ps; fast 153.8, 227.7 ps | `rxclk_rows_*` |
| 1 | each phase through an always-on pass gate and an inverter sized as the data's, then a driver inverter | 204.7, 152.1 ps | typical 224.7, 148.7 ps | `rxclk_v1_*` |
| 2 | as 1 with two minimum inverters before the driver | 301.9, 52.6 ps | fast 280.9, 98.1 ps | `rxclk_v2_*` |
| 3 | as 2 with both inverters at 0.6 and 1.0 um | 278.6, 77.8 ps | fast 271.4, 108.9 ps | `rxclk_v3_*` |
| 4 | as 3 with the second at 1.2 and 2.0 um | 278.9, 78.1 ps | fast 272.5, 108.6 ps | `rxclk_v4_*` |
| 5 | pass gate and three inverters from the opposite phase | 231.5, 134.6 ps | fast 244.4, 135.0 ps | `rxclk_v5_*` |
| 6 | as 5 with a minimum middle inverter | 255.7, 111.8 ps | typical 252.1, 120.0 ps; fast 254.5, 124.3 ps | `rxclk_v6_*` |
| 7 | four inverters from the same phase, no pass gate, middle two at 0.6 and 1.0 um | 228.6, 128.0 ps | fast 246.7, 133.6 ps | `rxclk_v7_*` |
| 8 | as 7 with the middle two at minimum size (kept) | 252.1, 102.3 ps | typical 256.3, 115.5 ps; fast 256.3, 122.0 ps | `rxclk_v8_*` |

Attempt 6 met both rows, but the sampler's own setup at slow grew from 153 to 182 ps (`sampler_after_slow`), because the local ck_n then fell before the local ck rose and closed the master early. Attempt 8 keeps the port phases' order and gives the sampler 153.0 ps of setup and 2.5 ps of hold at slow (`sampler_v8_slow`), as before the change (`sampler_before_slow`).

The lane on attempt 8 made no error in 254 bits at every corner. The samplers' setup and hold over the compared bits were 250.2 and 462.1 ps at slow with a spread of 68.8 ps (`lane_after_slow`), 421.9 and 322.2 ps at typical (`lane_after_typical`) and 539.8 and 217.8 ps at fast (`lane_after_fast`).
