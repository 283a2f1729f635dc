# strobe_line: larger steps at the first segments on a node

With every plate at 4.3 fF, the thermometer-driven line stepped by 47, 44, 42 and 41 ps at slow on the four segments of each row that load the odd node of its pair, and by 34 to 37 ps on those that load the even node. The largest step was 48.5 ps against the 40 ps design target and the 50 ps limit (codes 0 to 63 stepped in runs of 16 codes, with the clock buffers as load). The first three odd-node plates of each row are now 3.7, 4.0 and 4.2 fF, and the largest step at slow is 42.6 ps.
