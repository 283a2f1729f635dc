# strobe_line: floating split row lines made the delay fall within a row

A row line pulled low in an unreached row turns every segment of that row whose column is selected into a plate clamped one threshold above ground, which loads the chain for part of each edge. To remove those half-loaded plates, each row was given two lines, one for the segments on each of its nodes, driven high by a pmos while the row is reached and left floating otherwise, so that a floating line joins only plates that follow the same node. In the strobe_delay deck at slow the delay then fell at the last two codes of every row (1830.3, 1828.9 and 1813.5 ps at codes 5, 6 and 7) and the first step of a row grew to 67 ps, and fast showed the same fall (818.4, 817.0 and 808.2 ps). Each floating group of line and plates starts from its operating-point charge and is pumped against the pmos clamp at vdd plus a threshold during the first edges, and the number of plates in each group changes with every column step. The row lines are driven low again, as before.
