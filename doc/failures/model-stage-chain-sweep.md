# model bench: the transmit stage sweep stopped at fast

At fast the transmit stage noise deck stopped in the fine bias sweep of the serialiser's second phase inverter with "Timestep too small ... trouble with node xpackage.vdd_bond", after gmin and source stepping had failed. With only the measured stage's input pinned, every inverting stage behind it sat near its own trip point at once, through the window gates, the pulse generator and the bridge's drivers, so the DC solution had a gain of thousands and no stable path to it. At slow the same deck failed earlier, because the pulse generator's pass gate stage trips near a fifth of the supply, below the coarse sweep's first point.

Each stage's sweep now also pins the input of the stage two on low, so the next stage's output stands where it is before the edge and the chain behind it sits at the rails. The next stage still loads the measured one, and the DC trip point does not depend on what comes after. The coarse sweep covers 5% to 95% of the supply. The transmit deck then converged at fast in 29 CPU s.
