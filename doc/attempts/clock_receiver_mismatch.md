# Clock receiver on mismatch

The rows clock_lag_mismatch, strobe_stalls_mismatch and strobe_spacing_mismatch judge the forwarded clock path over 20 fixed-seed mismatch samples at typical, slow and fast (bench `clock_mismatch`, schematic). Each attempt was first run on `clock_doublet` at one corner. Where the bench's run folder was reused with only the receiver netlist swapped in, the run is shown as "rerun of" that folder. Every change below was taken back out. The receiver in `blocks/clock_receiver.sp` is still the gain-controlled design.

| Attempt | Change | Figures | Run |
|---|---|---|---|
| 0 | none (gain-controlled receiver, tap trip at 0.71 of the second-stage load) | ck more than a UI after its main lobe in 2, 1 and 2 samples (worst 1482, 3200 and 1469 ps), ck_even or ck_odd stopped in 0, 6 and 3 samples, spacing error above 50 ps in 11, 12 and 8 samples (worst 485 ps at typical) at typical, slow and fast | `build/runs/cm_before_typ`, `cm_before_slow`, `cm_before_fast` |
| 1 | trip moved to the input, where each detector's pair gates sit on bias nodes 6% of vdd apart, with two gain stages and a comparator a detector and no gain control | nominal typical path follows (lag 278 ps), but at typical no ck edge on the 120 mV slow-transmitter doublet and none from the threshold probe up to 155 mV | `build/runs/cd_v1_typ` |
| 2 | as 1 with one gain stage before the comparator | typical lag 262 ps; at slow ck never follows the corner's own 122 mV lobe | `build/runs/cd_v2_typical`, `cd_v2_slow` |
| 3 | as 2 with a 200 uA comparator and 4u mirror | as 2; at rest the comparator sits saturated and fb slews too slowly to fire within the lobe | `build/runs/cd_v3_typical`, `cd_v3_slow` |
| 4 | as 3 with the first stage at 400 uA on 1.75 kohm loads | at slow still no ck edges | rerun of `cd_v3_slow` |
| 5 | as 1 with the fast first stage of 4 | typical and fast follow their own clock, slow gives no edges | rerun of `cd_v3_typical`, `cd_v3_slow`, `cd_v3_fast` |
| 6 | tap trip replaced by AC coupling between stages and into the detectors, trip 21% of vdd between the detector bias nodes, no gain control | fast meets every clock_doublet row (probe trip 103.4 mV, duty error 2.7 ps), typical's probe never follows, slow gives no edges | rerun of `cd_v3_typical`, `cd_v3_slow`, `cd_v3_fast` |
| 7 | as 6 with the trip at 12% of vdd | clock_doublet met at typical and slow (duty error 2.5 and 1.3 ps, probe trip 79.9 and 126.7 mV, delay 647 and 953 ps). Slow mismatch: ck stops in 1 sample (negative main lobe 97 mV against 117 mV positive, from the transmitter's own mismatch), spacing error above 50 ps in 7 samples | rerun of `cd_v3_typical`, `cd_v3_slow`; `build/runs/cm_v9_slow` |
| 8 | as 7 with 4u latch pull-downs | the stopped slow sample still stops. In slow sample 17 ck's duty error is 8.9 ps but the spacing error at code 32 is 95.9 ps, so the strobe line and clock buffers add about 85 ps of their own | rerun of `cm_v9_slow` samples 10 and 17 |

Attempt 7 is the nearest. Two things still keep its slow rows from being met. The detector coupling sits after the stages saturate, so a transmitter whose lobes differ in size shifts both trips the same way and works against the smaller lobe. Also, much of the slow spacing error comes from after the receiver. The next step is to couple the detectors ahead of saturation, or to lower the second stage's gain, and to run the slow samples again with ck's duty error split from the strobe line's.
