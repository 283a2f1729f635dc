# Lane: strobe placed at the end of the main lobe

The first transistor lane at typical (lane bench, 40-bit run) sampled every lobe about 170 ps late, at the lobe's falling flank, and no comparator ever fired. Two causes added up. The strobe line's delay table was taken from the first edge out of each probe line, which leaves the load plates from their power-up charge and read about 20% short, and the placement aimed the clock edge at the lobe centre while the StrongARM integrates from about 20 to 60 ps after its edge. The table now pairs the third to fifth edges by count, and the placement aims the aperture, 40 ps after the edge, at the centre of the lobe seen while up or dn drives the coil.
