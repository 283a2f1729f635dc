# package: the planted bridge fault stopped the pulse deck at its first step

With the planted fault of the bridge (unit 4's rail left floating) the model bench's pulse deck stopped at its first time step, "timestep too small" at the supply bond's inner node, at slow (width code 3) and at fast (CI run of the commit that put the dies on their packages), so the fault's row gave no value where it must fail. Run alone on the same operating point the same transient passed, and with `rshunt` it failed again, so the start hung on how the operating point left the floating rail. The node between a bond's inductance and its resistance had no capacitance.

The supply and ground bonds of a die now carry the 60 fF that lies between them (about 40 fF/mm side by side), from the middle of one to the middle of the other. The same deck with the fault then ran all four width codes at slow and at fast, each from a fresh start and in the bench's own order.
