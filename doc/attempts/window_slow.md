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

### Lane pitch

The data lanes moved from 450 to 590 um apart, so that the model's crosstalk C of both aggressors stays well within the budget of 8% of S at every corner, with room for a flatter lobe at slow and a longer on-time at fast. Scaling the aggressor transimpedances of the CI run of commit fc820b3 by the Neumann ratio of the couplings, and rerunning `python3 -m model` on those figures, gave C at slow of 6.6%, 5.8% and 5.1% of S at 550, 575 and 600 um, and a window at slow of 0.283, 0.287 and 0.290 UI. Beyond 600 um the window gains only about 0.002 UI for every 25 um, while the area of a lane grows as the pitch squared.

The first choice was 600 um. Typical and fast ran, but the slow model bench stopped in its pulse deck's first time step. At 590 um the slow model bench ran, and the lane bench at fast stopped in the same way in its clock_supply deck, which stops with the 450 um netlist too (`doc/failures/channel-pitch-first-step.md`). On its branch (`pitch`) the pitch is 590 um and the clock pair stays at 600 um. The figures are the model's, on the schematic blocks' figures and the extracted front end.

| Pitch | Corner | Window | Noiseless eye | C | C over S | Run |
|---|---|---|---|---|---|---|
| 450 um | typical | 0.2923 UI | 265.5 ps | 9.50 mV | 8.5% | CI run of commit fc820b3 |
| 450 um | slow | 0.2599 UI | 260.6 ps | 8.41 mV | 11.2% | CI run of commit fc820b3 |
| 450 um | fast | 0.2656 UI | 231.9 ps | 11.31 mV | 7.4% | CI run of commit fc820b3 |
| 600 um | typical | 0.3095 UI | 278.9 ps | 4.68 mV | 4.2% | `build/runs/pitch600_typical` |
| 600 um | slow | no value | | | | `build/runs/pitch600_slow`, pulse deck stopped |
| 600 um | fast | 0.2792 UI | 243 ps | 5.34 mV | 3.5% | `build/runs/pitch600_fast` |
| 590 um | slow | 0.2870 UI | 281.8 ps | 4.22 mV | 5.6% | `build/runs/pitch590_slow` |
| 590 um | typical | 0.3088 UI | 278.3 ps | 4.90 mV | 4.4% | `build/runs/pitch590_typical` |
| 590 um | fast | no value | | | | `build/runs/pitch590_fast`, clock_supply deck stopped |

At fast the 600 um figures with the aggressor transimpedance scaled by the ratio of the couplings (1.050) give an estimate of 0.279 UI and C of 5.61 mV (3.7% of S) at 590 um. C fell by a factor of 0.50 at slow and 0.52 at typical from 450 um, a little less than the coupling's 0.480, because the transimpedance also carries the path through the victim's own transmit coil. The window moved by +0.017 UI at typical, +0.027 at slow and by an estimated +0.013 at fast, and the row is still missed at slow (0.287 UI) and fast. The rest is left to the flatter lobe at slow and the longer on-time at fast.

The transistor lane at slow carried 254 PRBS7 bits without error at 590 um, with the model and the lane agreeing within 0.26% on the peak and 6.06% on the window (`signoff sim signoff/echocoil.toml lane --corner slow`, `build/runs/pitch590_lane_slow`). The lane at fast stopped in its model work, in the clock_supply deck as above (`build/runs/pitch590_lane_fast`), and the lane at typical was not run.

In a row of square cells, one pitch on a side, a lane takes 0.348 mm^2 at 590 um against 0.203 mm^2 at 450 um (1.72 times).

### On-time at fast

Width code 3 was the longest on-time and gave the widest window at every corner, but at fast it reached only 347.8 ps against 452.2 ps at typical, and the fast eye was 232 ps against 266 ps at typical. The model bench at fast on the design as it was (`build/runs/before_fast`) showed the window still widening with each code, so the longest code was too short there. The trim caps were enlarged from 17 and 33 fF to 32 and 62 fF (4.6 and 6.4 um cap_cmim), with the base cap and the rppd unchanged, so code 0 keeps its on-time and the slow corners keep a code within 330 to 420 ps.

On-time, the worse of up and dn, from bench pulse_ontime on the schematic (runs `build/runs/ontime_before_CORNER` and `build/runs/ontime_new_CORNER`, the slow figures before are the datasheet's, from the CI run of commit fc820b3):

| Corner | Codes 0 to 3 before (ps) | Codes 0 to 3 now (ps) | Row pulse_ontime_window now |
|---|---|---|---|
| typical | 319.1, 365.3, 407.3, 452.2 | 319.0, 403.6, 468.9, 555.0 | 403.6 ps (code 1) |
| slow | 406.3, 466.3, 518.3, 576.9 | 405.9, 513.6, 583.5, 701.5 | 405.9 ps (code 0) |
| fast | 247.4, 282.2, 313.9, 347.8 | 247.3, 311.1, 362.3, 427.1 | 362.3 ps (code 2) |

Window at each width code at fast, from the model on the figures of the two runs (`python3 -m model`). The model bench at fast with the new caps stopped in its clock supply deck (failure note "model bench: the supply sensitivity deck stopped at its first step at fast"), so the figures after the change carry the clock path's jitter of the run before (tau_j 1.15 ps at strobe code 8) and the row is not measured there.

| Code | On-time before | Window before | Eye before | On-time now | Window now | Eye now | Crosstalk now |
|---|---|---|---|---|---|---|---|
| 0 | 247 ps | 0.190 UI | 171 ps | 247 ps | 0.191 UI | 171 ps | 10.5 mV |
| 1 | 282 ps | 0.226 UI | 200 ps | 311 ps | 0.252 UI | 221 ps | 11.1 mV |
| 2 | 314 ps | 0.254 UI | 222 ps | 362 ps | 0.275 UI | 239 ps | 11.4 mV |
| 3 | 348 ps | 0.266 UI | 232 ps | 427 ps | 0.295 UI | 256 ps | 11.9 mV |

Window at the model's width code at each corner (model bench on the schematic blocks with the extracted front end, before from the CI run of commit fc820b3):

| Corner | Window before | Window now | Noiseless eye before | Noiseless eye now | Width code now | Crosstalk now | Run |
|---|---|---|---|---|---|---|---|
| typical | 0.2923 UI | 0.2962 UI | 265.5 ps | 269.1 ps | 3 (555 ps) | 9.5 mV | `build/runs/new_typical` |
| slow | 0.2599 UI | 0.2616 UI | 260.6 ps | 262.1 ps | 2 (584 ps) | 8.3 mV | `build/runs/new_slow` |
| fast | 0.2656 UI | 0.295 UI (model on the run's figures, see above) | 231.9 ps | 256.1 ps | 3 (427 ps) | 11.9 mV | `build/runs/new_fast` |

The fast window gains 0.029 UI and the eye 24 ps. Typical gains 0.004 UI, because its window at codes 2 and 3 (469 and 555 ps) differs by only 0.002 UI. At slow the model now takes code 2, whose 584 ps is close to the old code 3, and code 3 at 702 ps gives 0.241 UI. No corner meets the row on this part alone.

Bench tx_pulse runs the width code that its deck keys to the supply (1, 0 and 3 at typical, slow and fast). ISI one UI after the lobe rose from 5.3% to 6.19% at typical (code 1, 400 ps) and from 7.5% to 9.72% at fast (code 3, 423 ps), close to the row's 10%, and stayed at 4.3% at slow, whose code 0 did not move (`build/runs/txpulse_new_CORNER`). The bridge's energy rises with the on-time. The lane at typical, which trains at code 3 (555 ps), gave 5.66 pJ/bit against 4.78 before, within the specification's 6.5 but further from the 4.0 stretch, and carried its 254 PRBS7 bits with no error (`build/runs/lane_new_typical`). The lane at slow trained at code 2 and carried its 254 bits with no error (`build/runs/lane_new_slow`). The lane at fast stopped in its model work at the same clock supply deck (`build/runs/lane_new_fast`), so its PRBS7 bits were not run on this design.

At the crossed corners (`signoff sim` on the configuration that `configuration()` of `benches/crossed_corners.py` writes, outside sign-off, `build/crossed_ontime/run`) the code nearest 375 ps still lies within 330 to 420 ps, but two of them lie close to the upper bound:

| Corner | Codes 0 to 3 (ps) | Code nearest 375 ps |
|---|---|---|
| slow_cold | 417.9, 542.2, 641.3, 763.0 | 0 (417.9 ps) |
| fast_hot_low | 265.9, 331.5, 376.8, 449.3 | 2 (376.8 ps) |
| slow_devices_fast_passives | 302.0, 384.2, 444.1, 526.8 | 1 (384.2 ps) |
| fast_devices_slow_passives | 328.0, 417.6, 488.0, 578.5 | 1 (417.6 ps) |

A trial with 35 and 68 fF (`build/runs/ontime_x2_CORNER`) gave 440.0 ps at code 3 at fast, but already 409.0 ps at code 1 at typical, and scaled by the typical steps it would put code 1 at fast devices with slow passives near 423 ps (not run there). Its model bench at fast stopped in the pulse deck at code 1 (`build/runs/x2_fast`). A longer on-time at fast is therefore held by the single step that typical and fast devices with slow passives need, which a third width bit could ease with finer steps, and by ISI at fast, which leaves little room beyond 427 ps whatever the code.


### Where attempt 5 stands

The three parts were made side by side, each measured with the other two as they were at commit fc820b3. The lane pitch of 590 um (branch `pitch`) and the trim caps of 32 and 62 fF (branch `ontime`) each widen the window, and a first estimate of the two together, adding their gains, is about 0.31 UI at typical, 0.289 UI at slow and 0.31 UI at fast, so slow would still miss the row. Neither is merged yet. With each of them the model bench or the lane's model work stops at fast in a deck's first time step (the clock supply deck at strobe code 9, and once the pulse deck), a start that also fails with the 450 um netlist and the present bridge on a copy of the deck, so the decks' start must be mended first. That mend moves every figure that the benches print, and the two changes then need their runs at every corner again. The bridge stays as it was. The window row stays in `signoff/pending` with its best figure from the CI run of commit fc820b3.

## Attempt 6: return end sized for slow

At slow the return end of the bridge, the other end's 25 um low side with its 5 um helper, saturates above about 8 mA and takes up to 0.9 V from the coil, so the lobe peaks early and sags over the on-time. This attempt sized that low side and its gate driver for the slow peak current, with the strength code, the ports and the step drivers unchanged, and without further helpers. The drop aimed for was under 150 mV at the slow peak coil current, which with a stiff return end rises from 9.0 to about 15.9 mA at width code 2 (about 10 ohm, 120 um at a full gate). No version is kept, because none widened the slow lobe and kept both ISI within 10% and the model bench running. The bridge stays as on main.

Every figure here is from the schematic blocks with the extracted front end. The lobe figures come from copies of the tx_pulse deck with the width code set and the bridge under test (`build/runs/bridge_private/runs/NAME`, made by `build/runs/bridge_private/priv.sh` from the bench's runs `build/runs/base_txpulse_CORNER`). Flat time is the span above 80% of the peak, the return spike is the largest swing of the other sign up to one UI after the lobe centre, and ISI is the received voltage one UI after the centre.

| Corner and width code | Peak | Flat | Return spike | ISI | Coil peak | Run |
|---|---|---|---|---|---|---|
| slow, 2, main | 75.1 mV | 193 ps | 127 mV (1.69) | 0.2% | 9.0 mA | `base_s2` |
| slow, 3, main | 75.1 mV | 193 ps | 95 mV (1.26) | 10.7% | 9.1 mA | `base_s3` |
| typical, 3, main | 111.9 mV | 211 ps | 158 mV (1.40) | 8.0% | 13.6 mA | `base_t3` |
| fast, 3, main | 152.1 mV | 190 ps | 168 mV (1.10) | 9.72% | 17.4 mA | `build/runs/base_txpulse_fast` |
| slow, 2, 60 um two-level | 87.9 mV | 293 ps | 202 mV (2.29) | 8.9% | 14.1 mA | `b1_s2` |
| slow, 3, 60 um two-level | 87.9 mV | 292 ps | 202 mV (2.29) | 23.4% | 15.1 mA | `b1_s3` |
| typical, 3, 60 um two-level | 134.6 mV | 243 ps | 218 mV (1.62) | 4.8% | 20.6 mA | `b1_t3` |
| fast, 3, 60 um two-level | 174.6 mV | 224 ps | 193 mV (1.10) | 4.9% | 23.3 mA | `b1_f3` |

Two kinds of low side were tried (failure note "hbridge: a low side sized for the slow peak current lengthens the tail"). A plain wider low side flattens the slow lobe and lowers the return spike, but the coil current then decays slowly through both ends' idle low sides, and ISI reached 21.9% at slow and 19.7% at fast at 60 um. A low side whose gate is driven to vdd only while the other end drives, and sits at a lower idle level after, is the 60 um two-level version above. Its drop at slow is 0.34 V at 14 mA rather than the 150 mV aimed for, because at 120 um the larger gate held the return end strong for longer after the drive and ISI reached 19.0% at typical and fast. The 60 um version keeps ISI within 10% at the model's width code of each corner (2 at slow, 3 at typical and fast), but the return spike grows to 2.29 times the lobe at slow, as in attempt 5, because more current is released at the end of the pulse. Its energy at typical and code 3 is 10.12 pJ a transition against 8.34 pJ on main (`b1_t3`, `base_t3`), which would raise the lane's 5.66 pJ/bit by about 0.9 pJ/bit.

The 60 um two-level version stopped the model bench's pulse deck at slow at every width code, at its first time step (`signoff sim signoff/echocoil.toml model --corner slow --out build/runs/bridge_model_slow`), and the only change found to let the deck run lost the ISI (failure note "hbridge: switched idle leak stopping the pulse deck at its first time step"). The model's window could therefore not be read on any version that meets the ISI row, and the model bench at typical and fast, the lane benches and the bench runs of tx_pulse were not run on a changed bridge.

The model bench at slow on main's bridge, with the lane pitch of 590 um, the trim caps of 32 and 62 fF and the held-source start, ran to its end (`signoff sim signoff/echocoil.toml model --corner slow --out build/runs/bridge_model_base_slow`, model on the schematic blocks' figures with the extracted front end). It chose width code 2 and gave a window of 0.2901 UI, a noiseless eye of 284.1 ps, crosstalk of 4.16 mV and a model peak of 74.9 mV, at the trained threshold code 6 (33.4 mV) and a threshold floor of code 4. That threshold is code times step and leaves out the comparator's threshold at code 0 (6.28 mV on these figures). Read with it, at 6.28 mV plus code times 5.56 mV (`build/venv/bin/python -m model FIGURES --threshold-mv X` on that run's `figures.json`), the window is smaller:

| Threshold code | Threshold | Window at width code 2 | Widest window and its width code | Noiseless eye there |
|---|---|---|---|---|
| 4 (the floor) | 28.5 mV | 0.320 UI | 0.320 UI (2) | 308 ps |
| 5 | 34.1 mV | 0.285 UI | 0.288 UI (1) | 280 ps |
| 6 (trained) | 39.7 mV | 0.248 UI | 0.257 UI (1) | 257 ps |
| 7 | 45.2 mV | 0.205 UI | 0.222 UI (1) | 231 ps |

The model bench was not run at typical and fast here. With the model's width codes of attempt 5 (3, 2 and 3 at typical, slow and fast, and 2 again at slow in the run above), tx_pulse now runs those codes. Its lobe search was widened from 1 ns to 1.6 ns after the data edge, because a flatter slow lobe at width code 2 still stood above half its peak 1 ns after the edge. On main's bridge (`signoff sim signoff/echocoil.toml tx_pulse --corner CORNER --out build/runs/bridge_txpulse_CORNER`):

| Corner | Width code | Peak | Flat | Return spike | ISI (row tx_pulse_isi, at most 10%) |
|---|---|---|---|---|---|
| typical | 3 | 111.9 mV | 211 ps | 157.5 mV (1.40) | 7.97% |
| slow | 2 | 75.1 mV | 193 ps | 126.6 mV (1.69) | 0.21% |
| fast | 3 | 152.1 mV | 190 ps | 168.0 mV (1.10) | 9.72% |

The lane benches were not run in this attempt. Sizing the return end for the slow peak current does not on its own widen the slow window within the ISI row: a low side that is strong at idle lengthens the tail, and one that is weak at idle releases the larger current as a return spike of more than twice the lobe. A release of the coil current that is shaped in time remains the next step, and the decks' start should first be mended for a switched gate load on the step 0 gates.

### Deck start, lane pitch and on-time

The transient decks that start on the packaged supplies now start from a held-source transient, as the lane does, and print at 10 ps, so that ngspice's first time step is 100 fs. The 10 fs first step of a 1 ps print step failed with the transmitting die's MOS decoupling, from Newton's operating point and from the held-source one alike (failure notes on the channel pitch, the clock supply deck and the pulse deck). `make deck-start` ran the pulse deck at every width code and the clock supply deck at every strobe code at slow and fast with the lanes at 450 and 590 um, 272 decks, each to its end (`build/deck_start`, 151.7 CPU minutes). With the start mended, the lane pitch of 590 um (clock pair at 600 um) and the width trim caps of 32 and 62 fF of attempt 5 are on main.

### The row judged at the logic's threshold

The window row had turned a code into code times step, without the comparator's threshold at code 0 (4.91, 6.28 and 4.96 mV at typical, slow and fast), and had judged the model's own code rather than the one the logic trained. It is now judged at zero + code × step for the code the logic trained, with each comparator's trained trim in its offset: calibration runs at code 0, so at slow, where the zero term exceeds half a trim step (5.78 mV), every trim takes +1 and gives most of it back. On the model bench runs of this design before the threshold rule changed (`build/runs/b6_CORNER`, the logic still taking the midpoint of quiet band and lobe), the row read 0.2648, 0.2084 and 0.2723 UI at codes 11, 7 and 15, while lower codes gave 0.407, 0.321 and 0.383 UI on the same figures.

### Threshold on the widest held span

The logic now takes the threshold as DDR4 reference-voltage training does: it sweeps the threshold from the code below the floor, measures the clean strobe span at each code, and takes the code whose span held over the codes on either side is widest, the lower on a tie, so the threshold keeps one code of voltage margin each way. The widest span alone (without the neighbours) chose the code next to the quiet band, where the window's 7-sigma voltage margin is thin: 0.282 UI at fast against 0.383 one code up (`build/runs/c6_fast`). The model predicts the same rule on its noiseless eyes. At slow the logic takes code 3 and the model code 4, because the eyes at codes 3 and 4 differ by 5 ps, less than one strobe code (`doc/attempts/threshold_training.md`).

### Strobe on the earlier copy

At slow the copy of the eye one UI earlier is clean from code 0, cut only by the line's end. The logic now moves there wherever the held span fits at code 0 or above, and confirms the word alignment with the slip moved by a bit. At slow the strobe trains at code 3 instead of 23, with 104 ps of line in place of 871 ps. The model bench prints tau_j and the clock path's supply sensitivity at the trained code and on the copy one UI away:

| Corner | Trained strobe code | tau_j | Shift for 10 mV of vdd_rx | Other copy | tau_j there | Shift there |
|---|---|---|---|---|---|---|
| typical | 26 | 1.81 ps | -34.0 ps | 59 | 2.09 ps | -48.2 ps |
| slow | 3 | 2.28 ps | -38.1 ps | 24 | 2.77 ps | -53.0 ps |
| fast | 10 | 1.15 ps | -17.0 ps | none within the line (54 codes a UI) | | |

### Supply noise in the budget

The window takes the clock path's supply sensitivity times 2 mV of vdd_rx noise, peak to peak, as strobe movement, half off each edge: 6.80, 7.62 and 3.39 ps at typical, slow and fast. The 2 mV stands above the lane's largest droop of vdd_rx at the front end (1.1 mV at fast in earlier runs), and the lane's own row `window_supply_noise` holds that droop within it.

### Result

Model bench on the schematic blocks with the extracted front end, the logic trained on the model's table (`signoff sim signoff/echocoil.toml model --corner CORNER --out build/runs/d6_CORNER`, commit ac1754a):

| Corner | Width code | Threshold code and threshold | Strobe code | Window | Noiseless eye | Crosstalk C | tau_j | Supply term | Margins early and late |
|---|---|---|---|---|---|---|---|---|---|
| typical | 2 | 3, 21.63 mV | 26 | 0.4070 UI | 363.4 ps | 4.97 mV | 1.81 ps | 6.80 ps | 176.5, 149.1 ps |
| slow | 1 | 3, 22.96 mV (trims +1) | 3 | 0.3067 UI | 315.7 ps | 4.43 mV | 2.28 ps | 7.62 ps | 104.8, 140.5 ps |
| fast | 3 | 6, 38.16 mV | 10 | 0.4163 UI | 356.3 ps | 5.88 mV | 1.15 ps | 3.39 ps | 169.9, 163.1 ps |

The row is met at every corner, at slow by 0.0067 UI. The model's own code at slow (4) would give 0.3356 UI. The drift limit, sized on the smaller of the two corners' margins (104.8 ps at slow) less one count at the slower ring's 8.91 ps a count, is 10 counts (`python3 -m model build/runs/d6_fast/.../figures.json --drift build/runs/d6_slow/.../figures.json`: 10.8 counts), the reset value of register 0x15.

### One eye at slow

Three figures at slow were quoted for the same design before this attempt: the model bench's noiseless eye of 260.6 ps, the bathtub's model eye of 189.8 ps at the lane's threshold, and the transistor lane's error-free span of 151.8 ps (CI run of commit fc820b3). The first was taken at 33.4 mV, code 6 times the step without the zero term, and the other two at 45.22 mV, the zero term plus code 7, where the lobe is lower against the threshold, so 70.8 of the 108.8 ps between the first and the last are the threshold. The rest is the grid: the error-free span runs from the first to the last error-free code (21 to 25), while the eye's edges lie somewhere between those codes and their neighbours with errors, 38 to 42 ps further out on each side at slow, so the transistor eye lies between 151.8 ps and the span to the neighbouring codes. The model's eye is the worst case over every bit pattern and both aggressors at their worst phase, while 254 PRBS7 bits with the aggressors on their own seeds meet a milder one. `make bathtub` now prints, beside the error-free codes, the codes inside the model's eye (`model_eye_codes` and their span on the same grid) and the model's noiseless eye on the lane run's own bits and aggressor edges at the same threshold (`model_stimulus_eye_ps`), which is the like-for-like comparison; the lane bench's row `window_agreement` already compares that prediction with the lane's folded eye. The bathtub was not rerun on this design.

### Where attempt 6 stands

The window row is met at every corner, and its row in `signoff/pending` is gone. The transistor lane at each corner carried its 254 PRBS7 bits without error on the trained codes of this design, with the model's eye within 2.6% of the lane's on the same runs (`signoff sim signoff/echocoil.toml lane --corner CORNER --out build/runs/e6_lane_CORNER`; slow trained strobe code 3, threshold code 3 at 22.96 mV with trims +1, width code 1). The slow margin is small, 0.0067 UI, and rests on the logic's choice of threshold code 3 where the model's rule would take code 4 (0.3356 UI). The next gains lie in the bridge at slow: with unit 4 of the bridge left floating the slow window grew to 0.40 UI (the model bench at slow on a copy of the design with the bridge fault that CI used to plant, since removed), because a smaller coil current saturates the return end less, which points at a strength code below 7 at slow as a trained setting. The bathtub was not rerun on this design.

The CI run of commit 87580aa (clean clone, empty HOME) gave the same model figures as the runs above: window 0.4070, 0.3067 and 0.4163 UI, and 0 PRBS7 errors in 254 bits at each corner. It ended SIGNOFF FAIL on the flow's setup slack at slow and on a window fault that stopped a deck, and took 253.3 CPU minutes, over the 200 allowed; both open rows now stand in `signoff/pending`, and the commit that put them there has not been run in CI.

The CI run of commit 3491c31, after the drawn StrongARM's trim rails were balanced (with a tail track beside dn) and the deserialiser's samplers moved onto their own delayed phases, gave 0.4069, 0.3143 and 0.4122 UI at the same trained codes (strobe 26, 3 and 10, threshold 3, 3 and 6, width 2, 1 and 3). The slow eye at the trained threshold widened from 315.7 to 323.6 ps and its smaller margin from 104.8 to 113.0 ps; the fast threshold moved from 38.16 to 40.36 mV with the larger threshold step at fast (5.97 against 5.53 mV). Every lane carried its 254 PRBS7 bits without error.
