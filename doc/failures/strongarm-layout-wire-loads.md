# strongarm layout: estimated wire loads refused by LVS

The first LVS run of the drawn cell failed before matching, because the schematic still held the four cparasitic wire loads on clk, auxtail, dp and dn, which are ideal elements that can't be drawn. They were removed from the block, since the extraction of the cell now gives those wires, and the drawn finger counts and junctions were written into the devices at the same time. LVS then matched 58 devices and 18 ports.
