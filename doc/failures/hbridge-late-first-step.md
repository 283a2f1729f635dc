# hbridge: late first step

In the first version the first high-side step was enabled from tap t0, two inverters behind up, and the chain NANDs were loaded with cap_cmim. The coil current only started about 175 ps after up rose, so the ramp covered the last half of the on-time and the received main lobe was a narrow bump (tx_pulse, typical: 88 mV, flat for 100 ps). The first step is now enabled by up itself and the chain caps are gone. The peak is unchanged and the lobe is still narrow, so the step spacing and widths need more work.
