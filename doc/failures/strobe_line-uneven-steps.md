# strobe_line: uneven steps at the row boundaries

With each segment's gate load driven straight from a pass mux onto the row lines, the falling-edge step at typical ranged from 1.5 to 37 ps instead of an even 25 ps, and with full CMOS selects it went negative once (-9 ps from code 7 to 8). The runs were a private typical-corner deck that sets codes 0, 1, 2, 7, 8, 9, 62 and 63 in turn. At each row boundary every load that is on moves its return path from one row line to another, and the small differences between those paths add up over as many as 56 loads. Each segment now has its own inverter that returns its load to vss, and the mux only chooses that inverter's input. The same deck then gave steps of 23 to 28 ps on both edges, with loads 0.35 um long (the block now uses 0.3 um).
