# nrz_latch: supply tracks and tap vias

Two rules caught the 0.6 um supply tracks. M3.e asks for 0.24 um between Metal3 lines where one is wider than 0.195 um over a run of more than 1 um, and the vdd track stood 0.215 um from the hold track beside it, so vdd moved up by 0.05 um. V2.b (0.22 um between Via2) failed where the tap vias landed on the supply tracks next to a device's own supply via, 0.35 um apart from centre to centre. The tap vias now sit at x positions at least 1 um from every supply strip.
