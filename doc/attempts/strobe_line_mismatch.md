# Strobe line and clock buffers on mismatch

The row strobe_spacing_mismatch allows the merged ck_even and ck_odd rises to stand at most 50 ps from one UI apart over 20 fixed-seed mismatch samples at typical, slow and fast. The clock receiver's own duty error takes part of that budget, so the strobe line and clock buffers must add as little as they can. Each stage of the line has its own rise and fall delay under mismatch, and the differences add up as a duty error at the line's output. The clock buffers make ck_even from one edge sense of that clock and ck_odd from the other, so the duty error becomes spacing error.

The bench `strobe_mismatch` measures this part alone. An ideal 625 MHz clock at exactly 50% duty drives the line through a kit buffer (sg13g2_buf_4) on the receiving die's package and decoupling. The loads are those of `clock_mismatch` (73.6 fF on ck_even, 79.2 fF on ck_odd and 5 fF on each quarter-rate phase), and the code switches from the trained code (25 at typical, 23 at slow, 10 at fast) to 32 at 14.4 ns. The attempts below were run at the trained codes of the earlier clock receiver (26, 3 and 10). You run it as follows, and each run prints the figures below.

    signoff sim signoff/echocoil.toml strobe_mismatch --corner slow --samples 20 -j 2

| Figure | Meaning |
|---|---|
| `strobe_spacing_trained_ps`, `strobe_spacing_code32_ps` | spacing error as `spacing_error()` in `benches/clock_mismatch.py` |
| `input_duty_pct`, `input_duty_error_ps` | duty of ck at the line's input, and its high time less half a period |
| `line_duty_error_trained_ps`, `line_duty_error_code32_ps` | high time at the line's output less the high time at its input |
| `strobe_skew_trained_ps`, `strobe_skew_code32_ps` | lag of each ck_odd rise behind the ck_even rise before it, less the input's high time |

The skew is the line's and the buffers' own contribution, signed, with the input's duty error taken out. The kit buffer gives the input a high time 5 to 18 ps short of half a period, and the spacing error carries that as well. Note that the seeds are fixed, so sample N of one run and sample N of another draw alike and can be compared one by one.

## Attempts

Attempt 0 is the line and buffers in `blocks/strobe_line.sp` and `blocks/clock_buffers.sp`. Attempts 1 to 5 were made on the branch `strobe`, and attempt 5 is its commit 8a74b5c. None of them is merged, because attempt 5 costs about 0.65 pJ/bit and still adds more than 20 ps at slow and at typical, and it was made while the clock receiver still moved the spacing far more (`doc/attempts/clock_receiver_mismatch.md`). Every run is 20 samples unless it says otherwise. Ranges are the smallest and largest over the samples, with the standard deviation in parentheses.

| Attempt | Change | Figures | Run |
|---|---|---|---|
| 0 | none (stage 0.5/1 um, 4.3 fF plates, 0.3 um switch) | skew at code 32 from -32.5 to 41.6 ps (17.4), -64.2 to 64.7 ps (28.7) and -18.8 to 26.0 ps (11.3) at typical, slow and fast; at the trained code -26.2 to 33.9, -23.4 to 33.1 and -7.5 to 19.9 ps. Spacing error up to 41.4, 80.2 and 26.8 ps. The buffers alone put ck_odd 6 to 9 ps late | `/work/runs/strobe_base_typical`, `strobe_base_slow`, `strobe_base_fast` |
| 1 | stage devices, switches and plate areas four times (2/4 um, 1.2 um switch, 3.4 um plate) | slow: line duty error at code 32 from -32.0 to 24.2 ps (12.3), skew -18.0 to 35.1 ps. The 2 fF wire on each node did not scale, so the delay at code 0 fell to 627, 898 and 454 ps and the range to 1387, 2218 and 864 ps at typical, slow and fast | `/work/runs/strobe_k4_slow` (since overwritten by attempt 5), `strobe_k4bal_delay` |
| 2 | as 1, six times (3/6 um) | slow, 10 samples: line duty error -27.1 to 18.6 ps (12.0), skew -14.8 to 29.6 ps. Each sample is about 0.85 of attempt 1, as the gate area predicts, for 0.4 pJ/bit more | `/work/runs/strobe_k6_slow10` |
| 3 | stage twice as strong at 0.2 um length (1.54/3.08 um), plates twice | slow, 10 samples: line duty error -8.4 to 44.7 ps (12.9) around a nominal +13 ps, since the longer channel moves rise against fall; skew 5.8 to 56.1 ps | `/work/runs/strobe_k2l20_slow10` |
| 4 | odd splitter inverter 0.8/1.2 um and odd comparator clock driver 8.5/12.75 um, on attempt 1's line | skew without mismatch at code 32 from +7.9, +9.1 and +7.7 ps to -1.3, -2.8 and +1.4 ps at typical, slow and fast | nominal runs, not kept |
| 5 | attempts 1 and 4, plate 3.52 um (four times the first plate's capacitance with its edge), and 8.5 fF of MIM fixed on every node | skew at code 32 from -21.0 to 14.2 ps (9.0), -34.3 to 24.6 ps (13.8) and -12.8 to 8.9 ps (6.5); at the trained code -16.5 to 12.6, -18.5 to 17.1 and -9.9 to 7.7 ps. Delay within 1.3% of attempt 0 at every code | `/work/runs/strobe_k4_typical`, `strobe_k4_slow`, `strobe_k4_fast`, `strobe_k4tune_delay` |

Attempt 5 halves the line's contribution at slow and at typical, and removes the buffers' systematic skew. The fixed plates restore the delay at each code, so the trained codes stay where they were, but they also slow the edges. This raises the slow standard deviation at code 32 from 12.3 ps (attempt 1) to 13.8 ps. The contribution still reaches 34.3 ps in one slow sample (sample 9, which gave -64.2 ps before) and 21.0 ps at typical, which leaves the clock receiver's duty error only about 16 ps of the row's 50 ps at slow.

With the mended clock receiver the trained codes moved to 25 at typical and 23 at slow. Attempt 0 at those codes (runs `/work/runs/sm_final_typical`, `sm_final_slow`): skew at the trained code -23.0 to 31.7 ps (14.6) and -43.8 to 48.4 ps (23.2), spacing error up to 32.2 and 59.1 ps; at code 32 as before, -32.5 to 41.7 ps and -64.2 to 64.6 ps, spacing error up to 41.4 and 79.3 ps. At slow the longer trained line now takes most of the 50 ps alone. In the clock path's own mismatch run (`/work/runs/cm_final_slow`) the receiver's mean rise and fall lags differ by at most 25 ps in the samples that miss the spacing row. A sample of this bench draws the line's devices otherwise than the same sample of `clock_mismatch`, whose netlist holds the transmitter and receiver as well, so the two benches are compared by their spread and not sample by sample.

## Attempt 5 against attempt 0

| Corner | Code | Skew before | Skew after | Spacing error before | Spacing error after |
|---|---|---|---|---|---|
| typical | 26 | -26.2 to 33.9 ps | -16.5 to 12.6 ps | 35.3 ps | 26.7 ps |
| typical | 32 | -32.5 to 41.6 ps | -21.0 to 14.2 ps | 41.4 ps | 31.2 ps |
| slow | 3 | -23.4 to 33.1 ps | -18.5 to 17.1 ps | 35.0 ps | 31.8 ps |
| slow | 32 | -64.2 to 64.7 ps | -34.3 to 24.6 ps | 80.2 ps | 51.5 ps |
| fast | 10 | -7.5 to 19.9 ps | -9.9 to 7.7 ps | 15.6 ps | 19.7 ps |
| fast | 32 | -18.8 to 26.0 ps | -12.8 to 8.9 ps | 26.8 ps | 21.5 ps |

The spacing error is the largest over the samples and includes the kit buffer's input duty error, which grew from about -12 to -14 ps at slow because the line's first stage is now four times the load. At fast the trained code's spacing error rose from 15.6 to 19.7 ps although the skew fell, because the buffers' old skew of about +6 ps had cancelled the kit buffer's -6 ps. In the lane the clock receiver takes the kit buffer's place.

| Corner | Delay at code 0 | Largest step | Range | Strobe energy at code 32 | Run |
|---|---|---|---|---|---|
| typical | 826.9 ps, then 827.8 ps | 26.4 ps, then 27.5 ps | 1505.3 ps, then 1496.0 ps | 0.207 pJ/bit, then 0.828 pJ/bit | `/work/runs/strobe_base_delay`, `strobe_k4tune_delay` |
| slow | 1217.2 ps, then 1220.8 ps | 42.5 ps, then 41.4 ps | 2401.0 ps, then 2380.6 ps | 0.197 pJ/bit, then 0.788 pJ/bit | as above |
| fast | 575.0 ps, then 582.1 ps | 17.2 ps, then 17.2 ps | 933.0 ps, then 931.9 ps | 0.217 pJ/bit, then 0.861 pJ/bit | `/work/runs/strobe_base_delay`, `strobe_k4_delay_fast` |

The rise and fall delays at every code are within 1.3% of attempt 0 at fast and within 0.9% at typical and slow, and it rises at every code at every corner. The line adds about 0.65 pJ/bit to the lane's energy per bit (0.221 then 0.869 pJ/bit in rx_clocking at typical), which takes the lane from 4.90 to about 5.55 pJ/bit against the limit of 6.5.

Every rx_clocking row still holds at every corner (`/work/runs/strobe_base_rxclk`, then `/work/runs/strobe_k4_rxclk`).

| Corner | Even and odd duty error | Sample margin | Data setup | Data hold | Bit errors |
|---|---|---|---|---|---|
| typical | 13.2 ps, then 2.6 ps | 172.4 ps, then 176.0 ps | 256.3 ps, then 253.9 ps | 115.5 ps, then 117.7 ps | 0, then 0 |
| slow | 11.8 ps, then 2.3 ps | 188.1 ps, then 183.2 ps | 252.1 ps, then 253.0 ps | 102.3 ps, then 105.1 ps | 0, then 0 |
| fast | 9.4 ps, then 2.5 ps | 165.7 ps, then 168.1 ps | 256.3 ps, then 254.8 ps | 122.0 ps, then 123.7 ps | 0, then 0 |

## Open points

These apply to attempt 5.

- The rise and fall delays through the line part by up to 12.9 ps at slow without mismatch (6.1 ps before), mostly at the ends of the code range. The output driver was sized for the narrower stages and was not resized.
- The line's first stage is four times the load on ck. The clock receiver drives it in the lane, so its delay and duty error will move a little.
- `strobe_ring` takes the new stage, plates and fixed loads, and its loop gate is four times wider to match. Run alone at the kit's corners, its period went from 2802 to 2822 ps at fast and from 6573 to 6579 ps at slow, still clear of the flow's 2.5 ns. The model bench, which judges the ring and the trained codes, was not run.
- The next steps are to spread the first 32 segments over all 16 nodes, which halves the load on the most loaded nodes and so their slope, and to set the delay at code 0 with extra unloaded stages instead of fixed plates.
