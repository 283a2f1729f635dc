# clock_buffers: divider held at mid-rail

A divide-by-two built from two complementary static latches, with each pass gate fed straight from the other latch's storage nodes, sat with every latch node near 0.58 V and never toggled in a private typical-corner deck (clock_buffers alone on a 625 MHz clock). The operating point had settled on the symmetric balance point, and a storage node driven only by a keeper cannot overwrite the next latch. The latch outputs are now buffered by inverters and the two keepers are sized differently so that the balance point is no longer symmetric; both changes were made together and the divider then started.
