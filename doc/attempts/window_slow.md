# Sampling window at the slow corner

The specification asks for a sampling window of at least 0.3 UI (240 ps) at a BER estimate of 1e-12 at the slow corner. The window is the model's: the peak-distortion eye of the transistor block figures at the trained threshold, with the pulse-link estimate at each strobe offset and a voltage margin S - C of at least 7.03 sigma. The row is held at every corner and binds at slow.

| Attempt | Change | Window at slow | Noiseless eye at slow | Run |
|---|---|---|---|---|
| 1 | first model on block figures measured with the first lane's transmitter, whose dn pulse trailed up by 69 ps at slow | 0.035 UI | 70 ps (the falling lobe alone gave 63 ps, the rising one 267 ps) | `python3 -m model` on the figures of a model bench run at slow made before the transmitter was balanced |
| 2 | the same figures, with the worst ISI taken over bit patterns whose transitions alternate, as NRZ data must, in place of every cursor taking its worst sign alone | 0.044 UI | 147 ps | `python3 -m model` on the same figures |
| 3 | balanced up and dn paths and a 74 mV lobe at slow (attempt 6 of the main-lobe record), a StrongARM that decides in 280 to 310 ps at 10 mV at slow, and a divider termination at 0.65 of the supply | 0.098 UI (0.198 at typical, 0.255 at fast) | 136 ps at 47.6 mV (threshold code 9) | `signoff sim signoff/echocoil.toml model --corner slow`, and the lane bench's own model work at slow |
| 4 | the received pulse from the current at both coil terminals, each through the transimpedance from its own terminal with that coil's bridge removed and every other bridge holding its coil, for the victim and the aggressors (attempt 3 in "Model against transistors on the sampling window") | 0.281 UI at width code 1 (0.310 at typical and 0.285 at fast, both at width code 3) | 260 ps at 37.0 mV (threshold code 7), worst crosstalk 8.3 mV (9.3 and 11.1 mV at typical and fast) | `signoff sim signoff/echocoil.toml model --corner CORNER` at each corner |

Attempts 2 and 4 correct the model and change no circuit. They are listed because they moved the figure. Attempt 4 removes the ringing that the one-terminal pulse carried into the next UI and about 40% of the crosstalk, and the row is now met at typical.

## What stands in the way

The plan's timing budget needs a noiseless eye of about 330 ps at the trained threshold at slow, so that 5 ps of jitter still leaves 240 ps. At the noise and jitter that the estimate now assumes at slow (0.94 mV and 1.46 ps), the window is the eye less about 35 ps, so an eye of 275 ps would meet the row. Three things hold the eye to 260 ps.

- The lobe is not flat. At slow it stays above 80% of its 74 mV peak for 187 ps of the 401 ps on-time, because the step gates of the bridge slew slowly at slow. The eye at a threshold near half the lobe can be no wider than the span above that threshold.
- Crosstalk is 8.3 mV, 11% of the lobe, against a budget of 8%. The model takes it as the worst sum of both aggressors' responses over their bit patterns at the worst phase, so their return lobes and ringing count as well as their main lobes.
- The return lobe of the victim's own transition is as large as its main lobe and bounds the eye's late edge in the next UI.

A next attempt should make the lobe flat over most of the on-time at slow, with step gates whose slew follows the passives, and cut the crosstalk, for example with a wider pitch than 450 um between lanes. The row stays in `signoff/pending` with its best figure.

## After the front end was characterised as it is wired

The offset, threshold and aperture decks now measure one `rx_frontend` fed through the coils and termination, with its clocks from `clock_buffers`, and every deck keeps the two dies on their own packages. No circuit change was aimed at the window, but the row moved at every corner (model on the block figures of the lane benches' own model work before the CI run of the final commit, `signoff sim signoff/echocoil.toml lane --corner CORNER`):

| Corner | Window before | Window now | Noiseless eye now | Threshold code (mV) |
|---|---|---|---|---|
| typical | 0.3095 UI | 0.2968 UI | 259 ps | 16 (59.5) |
| slow | 0.281 UI | 0.2841 UI | 260 ps | 10 (36.0) |
| fast | 0.285 UI | 0.2759 UI | 237 ps | 19 (81.9) |

Typical falls below the row. Swapping one group of figures at a time between the typical figures before and after (`python3 -m model` on mixed figure files) gives the causes. The threshold DAC reads 3.72 mV a code on the wired front end against 6.37 mV on separate comparators fed from 50 ohm, and the old block read 3.32 mV a code on the wired deck too, so the coarser step was the bench's. With the finer step the logic's re-centre, which takes the code nearest the midpoint between the quiet band and the lobe at the eye centre, lands on 59.5 mV where the coarser step had rounded down to 57.3 mV. On the same figures the window is 0.3047 UI at 57.3 mV and 0.3126 UI at 55 mV, so the midpoint is not the best threshold for a lobe that is not flat. The strobe's even and odd sampling points at code 0 now lie 17.0 ps apart against 12.5 ps, which costs about 0.006 UI. The row stays pending, and the next attempt (a flatter lobe at slow, a longer on-time at fast and a wider lane pitch) starts from these figures.

## On the extracted front end

The front end is now drawn, and every bench simulates its extraction. The threshold DAC reads 5.57, 5.56 and 5.53 mV a code at typical, slow and fast (3.72, 3.60 and 4.31 mV on the schematic), so the logic's re-centred threshold lands on other codes, and the comparator's aperture moved to 78 ps after ck_even at typical. On the CI run of commit 0598068 (model, extracted front end, tau_j of the clock receiver alone) the window was 0.3039, 0.2786 and 0.2698 UI at typical, slow and fast, with noiseless eyes of 265.5, 260.6 and 231.9 ps and trained thresholds of codes 11, 7 and 15. Typical met the row again. The CI run before it read 0.0556 UI at typical because the strobe's place in the UI was averaged across a data edge (`doc/failures/model-strobe-phase-wrap.md`); the lane carried its bits without error there.

## With the jitter of every stage in tau_j

tau_j now sums in quadrature the jitter of both transmitters, the clock receiver's lobe detectors, the strobe line at the logic's trained strobe code and the clock buffers. Each stage's jitter is its output noise from .noise at its switching point over its output slope in the clock path run. The model picks the width code and writes the logic's table with the other stages' jitter, the logic trains, and the strobe line and buffers are then measured at the trained code for the window (model bench at commit 7511d9e, `build/sim/m3_<corner>`; the CI run of commit f9910c9, whose sweeps fall back to the other direction, gives the same figures but 0.2599 UI at slow).

| Corner | tau_j before | tau_j now | Strobe line's share | Window before | Window now | Noiseless eye | Trained strobe code |
|---|---|---|---|---|---|---|---|
| typical | 1.175 ps | 1.789 ps | 1.189 ps | 0.3039 UI | 0.2923 UI | 265.5 ps | 25 |
| slow | 1.463 ps | 2.749 ps | 2.087 ps | 0.2786 UI | 0.2600 UI | 260.6 ps | 23 |
| fast | 0.912 ps | 1.145 ps | 0.563 ps | 0.2698 UI | 0.2656 UI | 231.9 ps | 8 |

The strobe line at slow, 23 codes and about 1 ns of delay, is the largest share, then the clock receiver (1.46 ps) and the data transmitter (0.84 ps). With the real jitter the row is missed at every corner again, typical by 0.008 UI. Nothing was tuned to hold it. The row stays in `signoff/pending`; its next attempt (a wider lane pitch, a longer on-time at fast and a flatter lobe at slow) comes after the rest of the specification is built.

## Attempt 5

### Flatter lobe and the bridge's return spike

At slow the drive current returns to ground through the other end's 25 um low side and a 5 um helper, and the pair saturates above about 8 mA. The return end rises to 0.9 V and takes that voltage from the coil, so at width code 3 (the code the model chooses at slow) the lobe peaks 325 ps after up rises and sags over the rest of the 558 ps on-time (`doc/failures/hbridge-return-end-saturation.md`). Wider helpers were tried, first held on after the drive and then gated by the drive alone, with the strength code, the ports and the step drivers unchanged. Neither is kept, and the bridge stays as at commit fc820b3, because each broke a row that the lane had met. Every figure here is from the schematic blocks with the extracted front end.

The lobe figures are at width code 3, measured on the received pulse at the comparator input of the model bench's pulse deck. Flat time is the span above 80% of the peak, the return spike is the largest swing of the other sign up to one UI after the lobe centre, and ISI is the received voltage one UI after the centre. Figures marked private come from a copy of that deck with the corner's models and the bridge under test, and the others from `signoff sim signoff/echocoil.toml model --corner CORNER --out build/runs/NAME` or from the model work of the lane bench.

| Corner | Peak before | Peak, 30 um helpers | Flat before | Flat, 30 um helpers | Return spike before | Return spike, 30 um helpers | ISI, 30 um helpers | Run |
|---|---|---|---|---|---|---|---|---|
| slow | 75.4 mV | 80.5 mV | 180 ps | 300 ps | 130 mV (1.73 of the peak) | 206 mV (2.56) | 6.7% | `build/runs/lane3_slow` |
| typical | 112.9 mV (private) | 129.5 mV (private) | 200 ps | 200 ps | 164 mV (1.45) | 214 mV (1.65) | 6.7% | private |
| fast | 153.1 mV (private) | 171.0 mV (private) | 160 ps | 160 ps | 149 mV (0.97) | 171 mV (1.00) | 7.0% | private |

The slow figures before are from `build/runs/base_slow`.

| Corner | Window before | Window, 30 um helpers | Eye before | Eye, 30 um helpers | Crosstalk, 30 um helpers | Lane | Run |
|---|---|---|---|---|---|---|---|
| slow | 0.2599 UI | 0.2779 UI (width code 2) | 260.6 ps | 264.4 ps | 12.0 mV | stopped before its PRBS7 run (below) | `build/runs/lane3_slow` |

The windows before are those of the CI run of commit fc820b3 (0.2923 and 0.2656 UI at typical and fast), and the slow one was read again in `build/runs/base_slow`. The model bench was not run at typical and fast with the 30 um helpers gated by the drive. The lane bench at slow stopped after its model work, because its pulse run had no idle samples with coil current from which to fit the bridge's output resistance for the aggressors, and the cause was not looked into. Every other design of the lane is as at that commit, without the lane pitch and the fast on-time of this attempt.

Before that, the helpers were held on for 150 to 220 ps after the drive ended, through an inverter on the driving side's step 0 gate with an rppd in its pull-down, so that the return end stayed low while the coil current decayed. On the model bench's isolated pulses that version was the best of the attempt:

| Corner | Peak | Flat | Return spike | Window | Eye | Crosstalk | Run |
|---|---|---|---|---|---|---|---|
| slow | 85.6 mV | 270 ps | 171 mV (1.99) | 0.4521 UI | 404.7 ps | 11.1 mV | `build/runs/final2_slow` |
| typical (3 um helper pull-up) | 132.0 mV | 220 ps | 194 mV (1.47) | 0.3299 UI | 295.6 ps | 11.4 mV | `build/runs/final_typical` |
| fast | 173.0 mV | 180 ps | 170 mV (0.98) | 0.281 UI | 241 ps | 12.9 mV | `build/runs/final2_fast` |

The transistor lane at slow made 19 errors in 254 bits with it, and its folded eye was 99.6 ps against the model's 314.3 ps (`build/runs/lane_slow`). At 560 ps of on-time a held helper still conducts when the next transition drives that end (`doc/failures/hbridge-held-helper-next-transition.md`). The lane at typical made no errors and read 5.21 pJ/bit (`build/runs/lane_typical`). The model bench at fast stopped in its clock_supply deck at the newly trained strobe code 9, a deck without the data bridge that stops the same way with the earlier bridge (`doc/failures/hbridge-pulse-deck-first-step.md`), so its fast window is `python3 -m model` on that run's figures, without the strobe line's and the clock buffers' jitter at the trained code.

The return spike did not get smaller. With the lobe flat for longer the coil carries more current when the drive ends (about 13 mA against 9 mA at slow), and the spike is that current's decay through the low sides. Holding the return end low for longer lowers the spike but lengthens the tail that the ISI row bounds at fast, and it fights the next transition (private deck, helpers behind their own inverter on up or dn):

| Bridge | Flat at slow | Return spike at slow | ISI at fast |
|---|---|---|---|
| 20 um helpers gated by the drive itself | 270 ps | 186 mV (2.35) | 7.2% |
| 30 um helpers, held by an rppd of 6 um | 310 ps | 157 mV (1.91) | 9.0% |
| 30 um helpers, held by an rppd of 3 um | 310 ps | 164 mV (2.00) | 8.5% |
| 30 um helpers, held by an rppd of 0.5 um | 310 ps | 177 mV (2.15) | 8.0% |

Slower release through weaker step-gate pull-ups cost about 1 pJ a transition at slow, because the high side and the low side of the same end were on together (`doc/failures/hbridge-delayed-release-load.md`). The return spike, not the flat time, now bounds the window at slow. The held helper took 0.18 UI off it on the model, so the next step is a hold that ends when the next drive of that end starts, for example a helper gate that is the held signal gated by the inverse of that end's own drive, checked on the transistor lane at slow before the model. A release of the coil current that is shaped in time is left for a later attempt as well.
