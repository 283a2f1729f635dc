# model bench: the receive clock path's input lobe fell outside its search at slow

The receive clock path delay is timed from the forwarded clock's lobe at the clock receiver's input to each settled ck_even edge. The first version looked for the largest lobe of either sign from half a UI before the receiver's output edge to a quarter UI after it. At fast and typical the receiver fires about 240 ps after the lobe reaches half its peak, but at slow the positive lobe peaked at 6.505 ns and the receiver's output rose at 6.870 ns, so the lobe began before the search window and `signoff sim signoff/echocoil.toml model --corner slow` stopped with "the lobe near 6.870 ns starts before its search window". The search now reaches a whole UI back and takes the positive lobe, which is the one that raises the receiver's output. The lobes of the other sign in that span are the previous negative pulse's return lobe, about a third as large. The fast and typical delays read the same on the same runs (1133.2 and 2020.2 ps).
