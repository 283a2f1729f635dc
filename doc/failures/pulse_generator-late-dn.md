# pulse_generator: dn one gate behind up

In the second cut dinn was an inverter behind dinp, so the fall ramp and the dn NAND started one gate later than the rise ramp and the up NAND. The negative main lobe at the comparator input was centred 70 ps after the positive one at slow, 47 ps at typical and 32 ps at fast, measured from the data edge (tx_pulse with the front end as load). In the lane each polarity then had its own narrow window at slow, and the two were offset.

A first fix put a pass gate between dinp and a copy of it that fed the rise ramp and the up NAND. It overshot, because the pass gate's slow edge slowed the NAND as well, and up then trailed dn by 92 ps at slow (private copy of the tx_pulse deck).

The buffer is now split after the first inverter. dinp comes from a pass gate and an inverter, and dinn from two inverters, so both are two stages behind dinb, end in an inverter of the same size and carry the same load. The rise ramp is reset by dinn, as the fall ramp is by dinp. The lobe centres of the two polarities now differ by 3, 4 and 0.3 ps at slow, typical and fast. In the clock setting a 6/3 um pass gate left dn 15 ps behind up at slow, so the clock pass gate is 5/2.5 um, which leaves 5 ps.
