# termination: rxp and rxn loaded unequally by the capacitor's edge

The damping legs are mirror images about the cm line, and rxp and rxn cross the cell on Metal3 under the capacitor's bottom plate. In the first floor plan the divider hung below the cm line and the plate's top edge was 2 um above rxp but 7 um above rxn. Magic's extraction gave rxp 3.07 fF and rxn 3.32 fF to vss, because it counts fringe from a Metal3 wire to the plate over several microns and rxp lost part of it past the edge. With the capacitor centred on the cm line, the divider centred there as well, and the vdd track mirroring the vss track, both taps extract at 4.15 fF in total (3.32 fF of it to vss).
