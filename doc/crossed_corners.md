# Block benches at crossed corners

The locked corners pair slow devices with a low supply, high temperature and slow passives, and fast devices with the opposite. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them with `make crossed-corners` (`benches/crossed_corners.py`, which writes its own configuration from the project's cells and benches with these corners and no row of the specification). Every figure is from the schematic. These runs are outside sign-off, and a bench whose settings are keyed to the locked corners is noted where that, and not the circuit, decides its result.

| Corner | Devices | Supplies | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| slow_devices_fast_passives | ss | 1.2 V | 25 C | bcs |
| fast_devices_slow_passives | ff | 1.2 V | 25 C | wcs |

## Results

| Bench (block) | slow_cold | fast_hot_low | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|
| serialiser_boundary: narrowest dout pulse, errors (at least 700 ps, 0) | 755.8 ps, 0 | 783.2 ps, 0 | 756.3 ps, 0 | 778.1 ps, 0 |
| pulse_ontime: on-time at width codes 0 to 3 (330 to 420 ps needs one code) | 415, 479, 540, 601 ps | 264, 300, 331, 367 ps | 299, 342, 384, 425 ps | 326, 374, 418, 465 ps |
| tx_pulse: smaller main lobe, 80% span, ISI one UI later | 68.4 mV, 268 ps, 7.3% (code 0) | 113.8 mV, 129 ps, 1.2% (code 0, on-time 265 ps, see below) | 90.7 mV, 185 ps, 4.1% (code 1) | 130.4 mV, 194 ps, 6.0% (code 1) |
| frontend_pattern: errors in 60 bits of 010 and 101 | 0 | 60, see below | 0 | 0 |
| clock_doublet: missed clock edges, duty error, delay from the lobe's peak to ck (see below) | 0, 1.0 ps, 340 ps | 0, 8.1 ps, 264 ps | 0, 3.8 ps, 333 ps | 0, 4.0 ps, 208 ps |
| strobe_delay: largest step, range (at most 50 ps, at least 800 ps), line with one switch a segment | 40.7 ps, 2353 ps | 21.9 ps, 1177 ps | 30.5 ps, 1720 ps | 22.8 ps, 1278 ps |
| rx_clocking: bit errors, swept sample margin, even/odd strobe error | 0, 175 ps, 12.6 ps | 0, 166 ps, 9.1 ps | 0, 172 ps, 13.2 ps | 0, 167 ps, 10.2 ps |

The forwarded clock's bridge later became its own block, `clock_hbridge` (failure note "hbridge: the clock setting's unused steps left out with .if came back at the data sizes"). clock_doublet and pulse_ontime ran again on it at the four crossings, with `signoff sim` on a configuration written by `configuration()` of `benches/crossed_corners.py` for those two benches: 0 missed clock edges at each, duty errors 0.7, 8.4, 3.1 and 4.0 ps and main lobes 141.3, 132.0, 119.0 and 182.6 mV (slow_cold, fast_hot_low, slow_devices_fast_passives, fast_devices_slow_passives), and the clock's on-time 137.8, 105.9, 115.5 and 118.4 ps against 134.8, 104.3, 112.9 and 117.2 ps before. The clock_doublet row above is from the earlier bridge.

## What failed

- **clock_receiver at fast_hot_low.** With fast devices at 125 C and 1.14 V the first receiver gave no output edge for the 35 transmitted clock edges, although the lobe at its pins was 126.6 mV. Its gain control stole the whole first-stage reference at rest, so the gain chain had no gain (failure note "clock_receiver: gain control starved the first stage at fast, hot and low supply"). The gain control now compares the peak detector with a replica of the second stage's rest level. The clock_doublet row above is from the receiver after that change, run with `signoff sim` on the configuration that `make crossed-corners` writes, for bench clock_doublet at the four crossings. Before the change the other three crossings gave duty errors of 1.8, 3.5 and 3.2 ps. At fast_hot_low the threshold probe now needs 95.9 mV of the 126.6 mV lobe, against 64.5 mV at the other crossings, because the gain chain has the least gain there. The delay is taken from the main lobe's peak at the receiver's pins to the middle of the ck edge, averaged over both edges, from the bench's waveforms.
- **frontend_pattern at fast_hot_low.** The bench places its strobe by a delay keyed to the receive supply, and at 1.14 V it takes the slow corner's value, so the strobe lands 127 ps after the lobe centre where the lobe has fallen to 33 mV. This shows the bench's fixed strobe and not the front end. The lane trains its strobe, but it has not been run there, because the clock receiver gave no clock at that corner until its gain control was changed. It is listed with the clock receiver. After the front end was characterised as it is wired and the bench moved its clocks behind `clock_buffers`, a run of frontend_pattern and clock_doublet at fast_hot_low alone (`signoff sim` on the configuration that `configuration()` of `benches/crossed_corners.py` writes for those two benches, commit of the review repairs) gave no pattern error, with the lobe at the comparators' aperture at 55.3 mV, and no missed clock edge with a duty error of 7.4 ps. The other crossings were not run again.
- **rx_clocking at slow_cold and slow_devices_fast_passives.** In the first run ngspice found no operating point ("timestep too small"), so the bench gave no figure there. The deserialiser's clocked-inverter flip-flops leave nodes with no DC path while the clocks are static, and the lane's decks carried `rshunt=1e12` for that reason (`doc/failures/lane-floating-dynamic-nodes.md`), but this block bench did not. The bench now carries the same shunt, and with it and the strobe line of one switch a segment it carries its bits with no error at all four crossings (the rx_clocking and strobe_delay rows above, `signoff sim build/crossed_corners/crossed_receive_die.toml rx_clocking strobe_delay` at the four corners).
- **tx_pulse and pulse_ontime.** The width code depends on the corner, and no code keeps the on-time inside 330 to 420 ps at every crossing the same way: fast_hot_low needs code 3 (367 ps) and slow_cold code 0 (415 ps). The tx_pulse bench picks its code by supply, so at fast_hot_low it ran code 0 (265 ps). In the lane the model picks the width code from the measured currents at every code. The slow_cold lobe of 68.4 mV is under the 70 mV design target on the schematic and above the specification's 60 mV.
