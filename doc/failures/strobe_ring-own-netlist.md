# strobe_ring: the cell's netlist did not hold the stages it uses

strobe_ring is built from strobe_line's own stage and load segment subcircuits, so that a change to the line's devices reaches the ring as well. With `blocks/strobe_ring.sp` alone as the cell's schematic, `signoff sim signoff/echocoil.toml model --corner typical` stopped before any deck ran, because signoff checks each cell's schematic on its own and found no `strobe_line_stage` in it. The cell now lists `blocks/strobe_ring.sp` and `blocks/strobe_line.sp`. The model bench lists strobe_line as a cell too, so its netlist holds strobe_line.sp twice, and ngspice prints "redefinition of .subckt strobe_line_stage, ignored" (and the same for `strobe_line_segment`) and keeps the first copy, which is the same text. The ring's deck log carries these two warnings at every corner.
