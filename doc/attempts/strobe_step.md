# Strobe step at the slow corner

The specification allows a strobe step of at most 50 ps at the slow corner. The row itself belongs to the model bench, which is not built yet, so each attempt below is measured on the block bench `strobe_delay` (schematic, strobe_line alone with an inverter load).

| Attempt | Change | Largest step at slow | Run |
|---|---|---|---|
| 1 | 16 inverter stages, 64 thermometer-decoded gate loads, each with its own mux and inverter (608 transistors) | not measured; 23.0 ps at typical | `signoff sim signoff/echocoil.toml strobe_delay --corner typical` |
| 2 | 18 inverters, 63 cap_cmim loads on a row and column decode (264 transistors), columns reversed on odd rows | 55.6 ps (mean step 37 ps; the limit is broken only at carries out of odd rows) | `signoff sim signoff/echocoil.toml strobe_delay --corner slow` |

The next attempt should even out the row carries, where one load of the new row and the drive of the finished row change together.
