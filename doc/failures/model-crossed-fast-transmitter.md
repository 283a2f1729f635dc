# Model: a fast transmitting die with a slow receiving die has a window of 0.204 UI

The crossed pair with a fast transmitting die and a slow receiving die has a window of 0.204 UI at the best width code (3), against 0.369 UI for the slow transmitter with the fast receiver and 0.260 UI for the slow corner alone. The figures come from `make crossed RUN=...` on the CI run of commit f9910c9, the model on the block figures that the model bench wrote at slow and fast in that run (rx_frontend from its extracted layout, every other block schematic).

The fast transmitter's pulse through the slow die's termination gives a main lobe of 178.5 mV that is tall and narrow. The model trains the threshold to the code centred between the main lobe and the quiet level at the eye centre, which is code 17 (94.6 mV), and there the noiseless eye is only 205 ps wide. The crosstalk of both aggressors is 13.4 mV, the largest of any pair, and a tau_j of 2.63 ps (the fast transmitters with the slow receive clock path) narrows the window by a further 0.03 UI.

| Threshold | Noiseless eye | Window |
|---|---|---|
| 50.0 mV | 270 ps | 0.236 UI |
| 55.6 mV | 262 ps | 0.270 UI |
| 66.8 mV | 247 ps | 0.255 UI |
| 94.6 mV (trained) | 205 ps | 0.202 UI, 0.204 UI with each die's own jitter |

A lower threshold recovers most of the window. Below about 50 mV the ringing of the quiet UIs closes the eye again. The fix belongs to the threshold training, which would have to weigh the window rather than the centring when the lobe is this tall, or to a weaker strength code for a fast transmitting die. Neither is made yet, and neither was run on transistors.

The crossed figures first took every jitter term from the receiving die's corner, the transmitters' share too. They now take the transmit data and transmit clock stages from the transmitting die and the rest from the receiving die, which gives 0.204 UI here (tau_j 2.63 ps) and 0.369 UI for the slow transmitter with the fast receiver (tau_j 1.39 ps). The threshold table above was computed before that change.
