# rx_frontend: extracted capacitors of a few attofarads stopped the pulse deck

The model bench's pulse deck at slow stopped at width code 0 with "Timestep too small; initial timepoint: trouble with node xpackage.vdd_bond" once the front end came in as its extraction. The other three width codes ran, and the same deck with the schematic front end runs at every code. Taking the extraction's capacitors out let it run, and so did dropping only the 316 capacitors under 10 aF, 1.09 fF in all out of 1.32 pF. Neither half of the capacitor list alone stopped the deck, so no single capacitor is the cause; the tiniest ones left the first time step's matrix badly conditioned. layout/reduce_netlist.py now drops capacitors under 10 aF from the extracted netlist, as an extractor's coupling threshold would, and prints how many it dropped.
