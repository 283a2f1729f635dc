# hbridge: switched idle leak stopping the pulse deck at its first time step

The one two-level low side that kept ISI within the row at every corner (60 um, its gate driven to vdd by an 8 um PMOS on the other side's step 0 gate while the other end drives, and held at idle by a 2 um source follower against a 20 um rppd leak switched by an NMOS on the same gate) stopped the model bench's pulse deck at slow at every width code. The transient stopped with "timestep too small" at xpackage.vdd_bond within 20 fs of its start, after the held-source operating point had converged (`signoff sim signoff/echocoil.toml model --corner slow --out build/runs/bridge_model_slow`).

A copy of the pulse deck at width code 2 (`build/runs/bridge_private/pdeck/NAME`) separated the cause:

| Bridge | Pulse deck at slow, code 2 |
|---|---|
| main's bridge | ran |
| 60 um, leak switched by an NMOS in series with the rppd | stopped |
| 25 um, the same gate drive | stopped |
| 60 um, no leak | ran |
| 60 um, rppd leak straight to vss | ran |
| 60 um, leak as a 0.5/1 um NMOS switched by the other side's step 0 gate | stopped |
| 60 um plain, 16/8 um inverter | ran |

Every version whose leak is switched by the other side's step 0 gate stops, and the others run, including the one whose PMOS alone hangs on that gate. The stop follows the switched leak rather than the size of the low side, and its cause inside the deck was not found. The held-source start of the decks does not cover it. The leak straight to vss, the only variant found to run, changed the tail: ISI one UI after the lobe centre rose to 14.6% at slow (code 2) and 17.3% at typical (code 3), against 8.9% and 4.8% with the switched leak (tx_pulse copies `f1_s2`, `f1_t3`, `b1_s2`, `b1_t3`). None of these is kept.
