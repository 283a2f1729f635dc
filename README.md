# echocoil

echocoil is an inductive die-to-die PHY lane in IHP SG13G2. A transmitting die sends 1.25 Gb/s NRZ to a die stacked above it as shaped current pulses, one at each data transition, through a pair of 300 um coils, and a forwarded 625 MHz clock on its own coil pair strobes four StrongARM comparators at half rate. There is no TSV, level shifter or ESD device in the lane, and each die has its own 1.2 V supply and ground.

```
 transmitting die (vdd, vss)                                       | receiving die (vdd_rx, vss_rx)
 d0..d3 -->[serialiser]-->[pulse_generator]-->[hbridge]==coil~k~coil==[termination]-->[4 strongarm]-RZ->[nrz_latch]-->[deserialiser]--> q0..q3
            ck0..ck270      RC on-time, 2-bit  3-bit code   |                       trim, thr     ^ ck_even, ck_odd         ^ ck0..ck270
                                                            | aggressor lanes at 450 um          |                          |
 625 MHz -->[pulse_generator, short]-->[hbridge, short]==coil~k~coil==[termination]-->[clock_receiver]-->[strobe_line]-->[clock_buffers]
```

The transmitter turns its H-bridge segments on one after another within an RC-timed on-time, so the coil current ramps nearly linearly and the received main lobe stays flat. The receiver samples the coil voltage only at the strobe instant, with no continuous-time amplifier in the data path, and rejects the doublet's return lobe by timing. Even and odd comparators at a plus and a minus threshold give return-to-zero detections that set and reset `nrz_latch`.

## Results

Every figure below is from the transistor schematic (hand-written netlists with estimated wire loads; nothing is drawn or extracted yet) and from one run: the CI run of commit ad34013, `.ci/run` on a clean clone with an empty HOME, which ended in SIGNOFF OPEN after 36 minutes on 8 cores. A second run on a clean clone of commit 0f79148 gave the same lane figures and took 30 minutes. The lane carried 254 PRBS7 bits at each corner. A short run proves no low error rate, and ngspice's devices are silent in transient, so no BER is claimed here; the BER estimate belongs to the model, which is not built yet.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| PRBS7 bit errors (row prbs_typical) | 0 of 254 | 0 | typical | schematic, lane bench |
| PRBS7 bit errors (row prbs_corners) | 52 of 254, missed | 0 | slow | schematic, lane bench |
| PRBS7 bit errors (row prbs_corners) | 0 of 254 | 0 | fast | schematic, lane bench |
| Data-path energy (rows energy and energy_stretch) | 3.27 pJ/bit | 6.5, stretch 4.0 | typical | schematic, lane bench |
| Data-path energy, for reference | 2.47 and 4.33 pJ/bit | none | slow, fast | schematic, lane bench |
| Main lobe at the comparator input, code 7 | 90.1, 61.4, 135.0 mV | 60 at slow (row pulse_peak, model bench not built) | typical, slow, fast | schematic, lane bench's placement run |
| Lane simulation cost | 7.8 s of CPU a simulated bit, 2911 s for the bench, missed | about 1 s a bit | typical | lane bench |
| CI wall time | 36 and 30 minutes in two runs, at the aim at best | 30 minutes | all | `.ci/run` |

The lane holds about 1400 transistors once expanded, over half of them in the deserialiser, strobe line and serialiser, and every one is a PSP model evaluated at each of about 140 time points a UI, so a simulated bit costs several CPU seconds. The lane bench chose strobe code 20, 18 and 3 and threshold code 9, 6 and 14 at typical, slow and fast. Power at typical, from each block's supply over the 254 compared bits:

| Block | Path | Power (uW) | Energy (pJ/bit) |
|---|---|---|---|
| serialiser | data | 114 | 0.09 |
| pulse_generator | data | 392 | 0.31 |
| hbridge, with the coil current | data | 2253 | 1.80 |
| termination | data | 122 | 0.10 |
| strongarm, four | data | 449 | 0.36 |
| nrz_latch | data | 16 | 0.01 |
| deserialiser | data | 91 | 0.07 |
| strobe_line | data | 219 | 0.17 |
| clock_buffers | data | 428 | 0.34 |
| data path | | 4084 | 3.27 |
| clock pulse_generator | shared clock | 1111 | |
| clock hbridge | shared clock | 1944 | |
| clock termination | shared clock | 122 | |
| clock_receiver | shared clock | 972 | |

Figures that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints. The channel's transfer is in `doc/channel_loss.png` (made by `python3 channel/check_pulse.py` at typical).

## Running it

You need the `signoff` command on your PATH (the project's sign-off tool, which this repository does not contain), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed, with its reason, in `signoff/pending`.

Run the transistor lane at the typical corner and print its figures (about 25 minutes of wall time and 50 of CPU):

```
python3 -m pip install -r requirements.txt
make lane
```

`make lane` prints the lane's figures and each of its rows. It exits non-zero while any row that the lane bench holds is open, which today means the two agreement rows, whose model is not built yet.

Run the tests, which is what CI runs (the unit tests, the pending list, then `signoff run`, about 36 minutes on 8 cores):

```
make test
```

`make bench BENCH=frontend_pattern CORNER=slow` runs one block bench at one corner, and `make check-channel` compares the channel's transient pulse with the inverse FFT of its AC response.

## How the lane bench works

`benches/lane.py` builds the corner's whole deck from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the serialiser, pulse generator and bridge of the victim lane, two aggressor transmitters on their own PRBS7 seeds, the forwarded-clock transmitter, the coupled-coil channel, the clock receiver, strobe line, clock buffers, the receive front end and the deserialiser, every one as transistors. Quarter-rate phases, the 625 MHz clock, the nibble and the aggressor data enter through kit buffers with real edges. Each block has its own supply sense source on its die's supply.

Until the logic exists, the bench sets the lane's codes itself:

| Code | Procedure |
|---|---|
| strength | 7 |
| width | the code that puts the on-time inside 330 to 420 ps at the corner (bench `pulse_ontime`): 1 at typical, 0 at slow, 3 at fast |
| strobe | a 20 ns run at code 0 finds the centre of each main lobe while up or dn drives the coil, and a short run of the strobe line at codes 0, 16, 32, 48 and 63 gives the delay table; the code puts the comparators' aperture, 40 ps after the clock edge, at the mean lobe centre |
| threshold | 0.45 of the median main lobe at 4.4 mV a code (the StrongARM's measured step below code 15), at least the 20 mV floor |
| trim | 0, since nominal transistors have no mismatch |

The PRBS7 stream then runs in two transients side by side. Each settles for 20 ns and compares 127 bits, starting 64 bits apart on the sequence, so the 254 compared bits hold every PRBS7 pattern twice. The deserialiser's q0..q3 are read at each ck_nibble rising edge, and the fixed latency and word offset are searched once, on the first 64 bits, against the bits sent. Bits that a dead receive clock never delivers count as errors. The energy per bit is the data-path blocks' supply charge over the compared bits (strobe line and clock buffers included, the shared clock path apart).

## Deviations from the plan

| Plan | Design | Reason |
|---|---|---|
| coil of 4 turns | 5 turns, 6.3 um trace space | 4 turns of 5 um trace in 300 um reach only 10.3 nH at the minimum TopMetal2 space |
| k of 0.22 across 80 um | coil model raised to a magnetic spacing of 101.8 um, where the Neumann sum gives 0.22 | the sum gives 0.283 at 80 um; the couplings to the aggressors and the clock are computed at the same spacing, and the capacitance between the dies uses the real 80 um |
| `nrz_latch set_even set_odd reset_even reset_odd nrz` | adds `ck_even ck_odd` | a comparator output counts only while its own clock is high, because the StrongARM outputs take 200 to 350 ps to return to zero |
| `rx_frontend ... vdd vss` | `vdd_termination vdd_comparator vdd_latch vss` | the three supplies are joined at the pads, and apart in the block so that each block's power can be read |
| `hbridge` with the strength code only | adds the subcircuit parameter `short` | a bridge shaped for a flat data lobe cannot give the clock's full-strength 100 ps pulse |
| clock receiver with hysteresis near 0.6 of the lobe | fixed trip on a gain-controlled lobe | a fixed hysteresis followed the return lobes over the range of lobe amplitudes met at the corners |

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block, and the parent `rx_frontend` |
| channel/ | the coupled-coil model and the script that computes it from the coil geometry |
| benches/ | block benches (ngspice decks with their reduction scripts), the lane bench `lane.py`, and the behavioural stand-ins (`lane.py --standin`) that the deck and its measurements were first run on |
| model/ | Python package: PRBS7, the lane measurements and the raw-file reader; the lane model itself is not built yet |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review, design failures, attempts at missed limits, and the channel plot |
| tests/ | unit tests; project-written inputs go in tests/cases/, outside files in tests/fixtures/ |
| rtl/ | the lane logic, not built yet |
