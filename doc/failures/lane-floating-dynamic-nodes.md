# Lane: operating point lost on the flip-flops' dynamic nodes

With the serialiser and deserialiser built from clocked-inverter flip-flops, the second of the three PRBS runs at the fast corner stopped before its first time point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node came out as NaN. The other two runs of the same deck, which differ only in the PRBS7 bits at time zero, converged. At the operating point the clocks stand still, so one node of every flip-flop (the slave output while its clock is low, the master node while it is high) has no DC path at all. The lane decks now set rshunt to 1e12 ohm, which gives every node a DC path far above any junction leakage, and the same deck then reached its operating point by source stepping. The block benches start from fixed data and converge without it.
