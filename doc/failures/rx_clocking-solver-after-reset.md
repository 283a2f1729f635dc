# rx_clocking: operating point lost after the deck's reset

With the receiving die on its package, the rx_clocking deck at typical found its first operating point, set the nrz alignment and reset, and then failed to find the operating point of its pattern run ("Transient op failed, timestep too small", after gmin and source stepping), so the CI run of the commit that put the bonds' capacitance in gave no value for its three rows at typical. The deck sets KLU in its control block, and reset drops that option, so the second run used the sparse solver. Run again by hand, the deck failed the same way, and with KLU set again after the reset it ran to the end.

The deck now sets KLU again after the reset.
