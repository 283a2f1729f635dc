# echocoil

echocoil is an inductive die-to-die PHY lane in IHP SG13G2. A transmitting die sends 1.25 Gb/s NRZ to a die stacked above it as shaped current pulses, one at each data transition, through a pair of 300 um coils, and a forwarded 625 MHz clock on its own coil pair strobes four StrongARM comparators at half rate. There is no TSV, level shifter or ESD device in the lane, and each die has its own 1.2 V supply and ground.

```
 transmitting die (vdd)                                          | receiving die (vdd_rx)
 d0..d3 -->[serialiser]-->[pulse_generator]-->[hbridge]==coil~k~coil==[termination]-->[4 strongarm]-RZ->[nrz_latch]-->[deserialiser]--> q0..q3
            ck0..ck270      RC on-time 2-bit   3-bit code  |                        trim, thr     ^ ck_even, ck_odd         ^ ck0..ck270
                                                            | aggressor lanes at 450 um          |                          |
 625 MHz -->[pulse_generator, short]-->[hbridge, 7]==coil~k~coil==[termination]-->[clock_receiver]-->[strobe_line]-->[clock_buffers]
```

The transmitter turns its H-bridge segments on one after another within an RC-timed on-time, so the coil current ramps nearly linearly and the received main lobe stays flat. The receiver samples the coil voltage only at the strobe instant, with no continuous-time amplifier in the data path, and rejects the doublet's return lobe by timing. The even and odd comparators at a plus and a minus threshold give return-to-zero detections that set and reset `nrz_latch`.

## Results

RESULTS_TABLE

## Running it

You need the `signoff` command on your PATH (it is the project's sign-off tool; this repository does not contain it), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. The verdict is the last line of `signoff run`: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`.

Run the transistor lane at the typical corner and print its figures (about LANE_MINUTES minutes):

```
python3 -m pip install -r requirements.txt
make lane
```

Run the tests, which is what CI runs (the unit tests, then `signoff run` on every bench at every corner):

```
make test
```

`make bench BENCH=frontend_pattern CORNER=slow` runs one block bench at one corner, and `make check-channel` compares the channel's transient pulse with the inverse FFT of its AC response.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block, and the parent `rx_frontend` |
| channel/ | the coupled-coil model and the script that computes it from the coil geometry |
| benches/ | block benches (ngspice decks with their reduction scripts) and the lane bench `lane.py` |
| model/ | Python package: PRBS7, the lane measurements and the raw-file reader |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, attempts and plots |
| tests/ | unit tests; project-written inputs in tests/cases/, outside files in tests/fixtures/ |
| rtl/ | the lane logic (not built yet) |
