# lane: supplies still ringing when the compared bits start

With each die's supply behind its package, the slow lane had one error in 254 bits, in the first compared bit (`signoff sim signoff/echocoil.toml lane --corner slow`). The lane starts from a 4 ns transient with every source held, which was enough while the supplies were ideal. The bond inductance against each die's decoupling rings near 120 MHz and settles in about 30 ns, so that transient ended with both supplies at 1.63 V. They rang down to 0.89 V and back, the receive clock's period wandered by up to 90 ps until about 28 ns, and the first nibble after the 20 ns settling time was decided on it. The comparator input itself held at least 68 mV at every strobe, against a 47 mV threshold.

The operating-point transient now runs 48 ns at a 50 ps step, so both supplies are settled at their bench values when the clocks start.
