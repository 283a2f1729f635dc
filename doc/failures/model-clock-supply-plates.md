# model bench: the supply sensitivity deck stopped at the trained strobe code at slow

Once the strobe line's jitter and the clock path's supply sensitivity moved to the logic's trained strobe code, the clock supply deck at slow (code 23) stopped in both of its runs with "Timestep too small" at 20 fs, trouble with node xpackage.vdd_bond. At code 3, where the deck was first run, it passed. With more segments on, more of the strobe line's off plates float at the operating point, which the lane deck already answers with rshunt. The deck now takes the lane's rshunt of 1e12 ohm; a 4 ns optran before the transient also let it pass.
