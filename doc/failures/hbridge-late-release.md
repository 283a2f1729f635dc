# hbridge: late release of the delayed steps

In an early second-cut version the later high-side steps were driven by inverters behind an rppd and cap_cmim delay, with a reset transistor on the delayed node gated by the step-0 gate. At the end of the pulse the reset had to wait for step 0 to turn off, so steps 1 and 2 stayed on for about 100 ps after up fell (private copy of the tx_pulse deck, typical: driver energy 2.13 pJ per transition). The delayed steps now use a NAND whose pull-up is driven by up itself, so every step is released with up.
