"""Adds EXTBlock (111/0) over each rppd resistor's poly heads and body, grown 0.18 um, which Magic leaves out of its GDS."""
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
heads, body, extblock = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = (db.Region(cell.shapes(heads)) + db.Region(cell.shapes(body))).merged().sized(int(round(0.18 / layout.dbu)))
        cell.shapes(extblock).insert(region.merged())
layout.write(sys.argv[1])
