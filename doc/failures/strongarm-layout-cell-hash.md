# strongarm layout: two generated devices shared one cell

The first DRC run of the strongarm cell reported several hundred errors (thick gate oxide, 3.3 V poly widths, pSD enclosures) around the 2u switch fingers of the trim row. The tail and pair devices had come out with those switches' fingers painted over them. Magic's generator names each device cell by a 30-bit hash of its parameters, and the tail's parameters (12u in 4 fingers) and the large trim switch's (16u in 8 fingers) gave the same name, so the second device was drawn into the first one's cell and every instance of it changed.

Each device's cell is now renamed after its instance (strongarm_XMT and so on) as soon as it is generated, so a later device can never land in an earlier cell. DRC then showed only the small area and space errors noted in the other strongarm layout notes.
