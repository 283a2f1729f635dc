# Channel: four turns fall short of 11.5 nH

The first run of `python3 channel/coils.py` with the plan's 4 turns found no trace space that reached 11.5 nH. The Neumann sum gives 10.27 nH at the TopMetal2 minimum space of 2.0 um and only 11.33 nH at 0.2 um. The coil now has 5 turns, and the space is solved to 6.30 um.
