# strobe_line: floating load plates stopped the operating point

The first load segment was an nmos switch in series with a cap_cmim to ground. With the switch off, the capacitor plate had no DC path, and the operating point of a private typical-corner deck (codes 0 to 63 on a 625 MHz clock) failed in gmin and source stepping at every code. A clamp on each plate fixed the operating point, and the segment was then changed to an nmos gate load whose channel is driven by the decode, which has no floating node at all.
