# hbridge: the clock setting's unused steps left out with .if came back at the data sizes

The clock setting of the bridge (`short=1`) kept steps 1 and 2 and the low-side helper as minimum devices that stay off, 26 transistors and four rppd in every lane and clock-path run. They were first wrapped in `.if (short == 0)` blocks, which ngspice expands per instance when the block file is included directly. signoff's netlist of the blocks moves a subcircuit's dot lines to its top, so the `.if` blocks came out empty and their devices unconditional at the data sizes. The clock bridge then carried the full steps 1 and 2: the clock doublet bench gave no ck edge at slow and a 66 mV lobe at typical against 165 mV.

Fix: the forwarded clock has its own block, `clock_hbridge`, with step 0 and the low sides at the clock's sizes and the three unit rails merged, and no conditional devices. The data bridge lost its `short` parameter. With the minimum devices gone from the clock pulse generator's outputs the clock lobe grew from 113.9 to 128.2 mV at slow (165.4 to 168.9 mV at typical, 168.6 to 170.4 mV at fast), with no missed edge at the three corners (`signoff sim signoff/echocoil.toml clock_doublet --corner typical,slow,fast`).
