# hbridge: delayed release loading up

Two ways of releasing the coil current more slowly failed before the helper got its own gate driver (private copy of the model bench's pulse deck).

Weaker pull-ups on the step gates (4 um for step 2, 3 um for step 1) with a 2 um pull-up in the low-side inverter kept the high side partly on while the low side of the same end was already on. The current that flowed straight through the two cost about 1 pJ a transition at slow (3.27 to 4.23 pJ), and at typical the transient stopped at its first step ("timestep too small" at the package's supply bond).

Gating the helper from up through an rppd and cap_cmim low-pass loaded up itself. The slow on-time at width code 0 fell from 390 to 370 ps, and at slow the transient stopped the same way at one width code out of two. The helper's gate is now driven by an inverter pair on up, with the rppd in the second inverter's pull-down, so up sees only a 2/1 um gate.
