# Coupled-coil channel

The channel is one subcircuit, `coupled_coils`, in `coupled_coils.sp`. It holds six identical coils: the victim data pair, the transmit coils of the two neighbouring data lanes, and the forwarded clock pair. Every element value comes from the coil geometry by `coils.py`, which also writes the netlist. Do not edit `coupled_coils.sp` by hand. Change `coils.py` and regenerate it:

```
python3 channel/coils.py
```

## Ports

| Port | Coil | Capacitance goes to |
|---|---|---|
| tx_p, tx_n | victim transmit coil | vss |
| rx_p, rx_n | victim receive coil, directly above tx | vss_rx |
| ag1_p, ag1_n | aggressor transmit coil at x = -590 um | vss |
| ag2_p, ag2_n | aggressor transmit coil at x = +590 um | vss |
| ckt_p, ckt_n | clock transmit coil at y = 600 um | vss |
| ckr_p, ckr_n | clock receive coil, directly above ckt | vss_rx |
| vss | transmitting die ground | |
| vss_rx | receiving die ground | |

Every coil has the same winding sense, and `_p` is the outer terminal. A current that rises into tx_p gives a positive v(rx_p, rx_n). The aggressor and clock couplings are negative, so a rising aggressor current gives a negative doublet at rx.

## Coil geometry

Each coil is a square spiral of 300 um outer diameter in 5 um TopMetal2, with a TopMetal1 underpass and a short TopMetal2 feed that brings the inner terminal up beside the outer one. The plan called for 4 turns, but 4 turns reach only 10.27 nH at the TopMetal2 minimum space of 2.0 um. The coil therefore has 5 turns, and the trace space is solved to 6.30 um for 11.5 nH. Only whole turns are supported, because a half-turn spiral puts the terminals on opposite corners.

Inductances come from a Neumann sum over straight filaments at the trace centre lines (the formula for parallel filaments in Grover, Inductance Calculations). The self term of each segment uses a geometric mean distance of 0.2235 (w + t). The metal data (TopMetal2 3.0 um thick at 0.011 ohm/square, TopMetal1 2.0 um at 0.018 ohm/square, TopMetal2 11.2 um above the substrate) are from the kit's typical ITF stack.

## Coupling

The Neumann sum gives k = 0.283 for the receive coil 80 um above the transmit coil. The model keeps the coil geometry and raises the receive coils to a magnetic spacing of 101.8 um, where the sum gives k = 0.22. Every other coupling is then computed at that spacing, so the matrix comes from one geometry and is positive definite. Note that the inter-die capacitance still uses the physical 80 um.

| Pair | k | Share of the main k |
|---|---|---|
| tx and rx, ckt and ckr | +0.2200 | 100% |
| ag1 or ag2 and rx | -0.0042 | 1.9% |
| ag1 or ag2 and tx | -0.0050 | 2.3% |
| ckt and tx, ckr and rx | -0.0048 | 2.2% |
| ckt and rx, ckr and tx | -0.0040 | 1.8% |
| ag1 or ag2 and ckt | -0.0016 | 0.7% |
| ag1 or ag2 and ckr | -0.0015 | 0.7% |
| ag1 and ag2 | -0.0006 | 0.3% |

At the earlier pitch of 450 um each aggressor's coupling to rx was -0.0088 (4.0% of the main k). The lanes moved to 590 um so that the crosstalk of both aggressors stays near 5% of the signal at every corner; beyond about 900 um the coupling falls as 1/R^3.

For a lateral misalignment, call `coils.misaligned_coupling(offset)` with the offset in metres. A 30 um offset lowers the main k from 0.220 to 0.212 (3.5%).

## Loss and capacitance

The series resistance is the trace at DC (11.46 ohm over 5.05 mm of TopMetal2, with 0.34 ohm in the underpass and its vias). A second resistance of 801 ohm sits across the coupled inductance and sets Q = 4 at 1 GHz, where the winding has 17.9 ohm and 11.41 nH. A series R-L skin section was not used, because any single section that doubles R by 1 GHz adds about 3 nH of uncoupled inductance and so lowers the effective k. Both resistors are the kit's Rparasitic, so they follow its aluminium temperature coefficient (the DC resistance is 8.75 ohm at -40 C and 15.4 ohm at 125 C).

All capacitors are the kit's cparasitic and follow the cap corner.

| Element | Value | Origin |
|---|---|---|
| end to own substrate, each end | 132.9 fF | line over ground (Sakurai and Tamaru, IEEE Trans. Electron Devices, 1983) for the 50 um turn band, oxide er 4.1 |
| across the winding | 170.8 fF | set for a self-resonance of 3.0 GHz with both ends floating |
| tx to rx, each end pair | 5.45 fF | trace area over 80 um of uniform dielectric, er 3.9 |

The turn-to-turn sidewall capacitance alone would be about 11 fF, so most of the winding capacitance is a fitted value that holds the specified self-resonance. With one end grounded, the self-resonance is 2.65 GHz. Note that the ends present 133 fF to each driver and termination leg.

## Check

`check_pulse.py` drives the transmit coil with a balanced current source (10 kohm to ground per side) and loads each receive coil with 200 ohm and 100 fF per side to ground. Idle transmit coils have 20 ohm per side to ground, like a bridge with both low sides on. The script takes the AC response of v(rx_p, rx_n), multiplies it by the spectrum of a 1 mA trapezoid (375 ps on-time at half height, 50 ps edges) and inverts it by FFT. It then runs the same pulse in transient and fails if the two differ by more than 2% of the peak. It also writes `doc/channel_loss.png`.

```
python3 channel/check_pulse.py
python3 channel/check_pulse.py --corner slow --plot /tmp/channel_loss_slow.png
```

| Corner | Peak (mV/mA) | Both aggressors (% of peak) | Clock (% of peak) | FFT against transient (% of peak) |
|---|---|---|---|---|
| typical | 31.0 | 6.4 | 1.4 | 0.016 |
| slow | 31.8 | 6.5 | 1.4 | 0.016 |
| fast | 29.5 | 6.3 | 1.4 | 0.015 |

A stiff current drive rings the transmit coil at its self-resonance, so these peaks are not the lane's pulse. The lane's pulse depends on the bridge's own output impedance and ramp.

`tests/test_channel.py` checks the filament formulas, the solved values and that the committed netlist matches `coils.py`. It also runs the pulse check when ngspice and PDK_ROOT are present.
