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
| clock_doublet: missed clock edges, duty error | 0, 1.8 ps | fails: no receive clock edge at all | 0, 3.5 ps | 0, 3.2 ps |
| strobe_delay: largest step, range (at most 50 ps, at least 800 ps) | 41.7 ps, 2284 ps | 22.3 ps, 1141 ps | 32.8 ps, 1641 ps | 25.1 ps, 1247 ps |
| rx_clocking: bit errors, swept sample margin | no result: the operating point fails | 0, 157 ps | no result: the operating point fails | 0, 156 ps |

## What failed

- **clock_receiver at fast_hot_low.** With fast devices at 125 C and 1.14 V the clock receiver gives no output edge for the 35 transmitted clock edges, so the forwarded clock is lost and the lane cannot be trained. The clock transmitter's lobe at that corner was not measured separately. It is listed in `signoff/pending` as `crossed_clock_receiver_fast_hot_low`, and the receiver's gain control and detector trip have to be checked at that corner.
- **frontend_pattern at fast_hot_low.** The bench places its strobe by a delay keyed to the receive supply, and at 1.14 V it takes the slow corner's value, so the strobe lands 127 ps after the lobe centre where the lobe has fallen to 33 mV. This shows the bench's fixed strobe and not the front end. The lane trains its strobe, but it could not run there because the clock receiver fails. It is listed with the clock receiver.
- **rx_clocking at slow_cold and slow_devices_fast_passives.** ngspice finds no operating point ("timestep too small"), so the bench gives no figure there. The deserialiser's clocked-inverter flip-flops leave nodes with no DC path while the clocks are static, and the lane's decks carry `rshunt=1e12` for that reason (`doc/failures/lane-floating-dynamic-nodes.md`), but this block bench does not. It is listed in `signoff/pending` as `crossed_rx_clocking_operating_point`: the bench needs the same shunt, or the flip-flops a weak keeper, and a rerun.
- **tx_pulse and pulse_ontime.** The width code depends on the corner, and no code keeps the on-time inside 330 to 420 ps at every crossing the same way: fast_hot_low needs code 3 (367 ps) and slow_cold code 0 (415 ps). The tx_pulse bench picks its code by supply, so at fast_hot_low it ran code 0 (265 ps). In the lane the model picks the width code from the measured currents at every code. The slow_cold lobe of 68.4 mV is under the 70 mV design target on the schematic and above the specification's 60 mV.
