# rx_frontend: the latch's balanced start stopped the pulse deck on the extracted front end

The model bench's pulse deck stopped with "Timestep too small ... trouble with node xpackage.vdd_bond" once the front end came in as its extraction: at slow on its first width code, and at typical on its fourth, whose operating point starts from the third run's. The same deck ran alone for that code. The operating point had left nrz at 0.94 V, the balance point of the set/reset latch and its keeper, and the first time steps, where the latch falls off that point with the whole receiving die around it, failed to converge. The extraction's capacitance only moved which operating point the solver found. Dropping the extraction's 316 capacitors under 10 aF also let the slow run pass, which first looked like the cause, but with the latch started low the full extraction runs. Every deck with the front end now holds `.nodeset v(nrz)=0`, so the latch starts low as a powered-up latch would settle, and the extraction is simulated whole.
