# decoupling: resonance with the bond inductance

The first on-die decoupling was 300 pF of gate-oxide nmos capacitors with 12 um fingers, which were meant to damp the supply bonds with their channel resistance. The kit's transistor model is quasi-static and carries no channel resistance for a gate capacitor, so in an ac run of one die's package and decoupling at typical (a 1 A ac current between vdd and vss, board supply held) the die's supply impedance peaked at 46 ohm at 240 MHz, a Q near 20 against the 2.2 ohm of the bonds' 1.5 nH with 300 pF. A PRBS stream draws its bridge current in bursts whose spectrum lies in that band, so the lane's supply would have rung by tens of mV. The block now adds a damping branch of 900 pF behind about 1.5 ohm of rppd, and the same ac run peaks at 2.8 ohm at 120 MHz with 0.35 ohm left at 1.25 GHz.
