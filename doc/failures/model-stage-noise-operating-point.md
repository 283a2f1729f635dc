# model bench: a pinned stage's noise run found no operating point

The first noise run of one strobe line stage, held at its switching point through its pin, stopped with "Too many iterations without convergence" in the operating point that .noise solves for itself, although the `op` just before it had converged through gmin stepping. The stages behind a pinned one sit near their own trip points, where plain Newton wanders. The stage jitter decks now set `noopiter`, so every operating point goes to gmin stepping at once, and each stage's noise run converged at typical.

In the same first deck the bias search measured `v(out,vss)` directly. ngspice's meas does not take a node pair, so the search failed, the pin stayed at its last value, and nothing in the log said so, because the bench's log check skips measure lines. The decks now measure a difference vector, and every stage writes its pin level and output voltage to bias.txt, which the bench reads and refuses unless each output is within 20 mV of half its die's supply.
