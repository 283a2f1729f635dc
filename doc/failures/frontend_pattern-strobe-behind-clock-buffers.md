# frontend_pattern: strobe late behind the clock buffers

When the front-end bench's comparator clocks moved from two kit buf_8 on their own sources to one receive clock through a kit buffer and clock_buffers, as the lane drives them, the strobe delays of each corner kept their old values. At typical the clock edge then landed 144 ps after the main lobe's centre, on the return lobe (lobe at the strobe -142.7 mV), and 47 of the 60 compared bits were wrong (schematic, `signoff sim signoff/echocoil.toml frontend_pattern --corner typical`). The buffer and the divider's splitter add 130 to 190 ps to the edge. The delays were derived again at each corner from runs of the bench, as the deck's strobe placement describes, and the threshold codes with them. Both depend on the receive clock path and on the transmitter's latency, so they must be derived again when either changes.
