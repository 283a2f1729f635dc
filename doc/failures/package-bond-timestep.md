# package: time step lost at the bond's inner node

With the receiving die on its package, the strobe deck's third run at typical (codes 24 to 27) stopped at 10 ns with "timestep too small, trouble with node xpackage_rx.vdd_bond", just after a segment switched on. The node between a bond's inductance and its resistance has no capacitance, and the trapezoidal rule rang there when the line's floating plate took its charge from the supply. Each bond's inductance now has a loss resistor across it (100 ohm for a supply bond, 200 ohm for a signal bond), which moves the bond's impedance only above about 20 GHz, and the same deck then ran its four runs to the end.

In the same deck, gmin stepping straight away (`.option noopiter`) missed the operating point of code 20 once the package was in. The deck now starts with plain Newton, which misses it, and then finds it by gmin stepping.
