# Flow: crossing constraints named nets that synthesis renames

The first run of the flow bench stopped in floorplan with a segmentation fault inside OpenSTA (`ExceptionThru::matches`). The constraint comments of ring_counter and rx_gearbox named their crossings by nets (`*ring_gray*`, `*fifo_storage*`, `word_rst_n`), and the flat netlist from Yosys keeps none of those names. `*ring_gray*` matched only `ring_gray_sync`, the synchroniser's output on clk_word, so the ring crossing was not constrained at all. `*read_pointer_gray*` missed bit 3, because synthesis merges the top Gray bit with the top binary bit of the same count. The two `-through` lists that matched nothing crashed the timer.

The constraints now name the flat netlist's registers: the first stage of each synchroniser (`-to`), the FIFO storage (`-from`) and the word reset synchroniser (`-from`). The flow fails on any OpenSTA warning that a named object was not found, and the corner report counts the objects behind every pattern on the routed database and fails on a count of zero.
