# strobe_line: row carry step twice the others

With driven row lines, the step at each row carry was still about twice the mean step (35 ps against 16 ps at typical, 56 ps against 26 ps at slow) in private runs of the strobe_delay deck at codes 0, 7, 8, 9 and 63. At a carry all seven column lines flip, and each flip changes the level at which the floating plates of the empty rows settle, which changes their junction load. The columns now run backwards in odd rows, so the column lines hold still at a carry, and the plate is a shared drain of the two switches. The typical carry steps then fell to 23 and 28 ps against a mean step of 19 ps.
