# Lane logic flow closure

The flow bench runs lane_logic through the stock ORFS flow on ihp-sg13g2 and times the routed database with the OpenRCX parasitics of the platform, one corner's Liberty at a time, with the 5% derate. The rows are setup slack and hold slack of at least 0 and no route or antenna violation. Each attempt below is one whole run of `python3 flow/lane_flow.py FOLDER` from the project root, and its figures come from the extracted routed layout (OpenRCX) unless the line says otherwise.

| Run folder | Change | Setup slow (ns) | Setup fast (ns) | Hold slow / fast (ns) | Route and antenna violations | Wall / CPU (s) |
|---|---|---|---|---|---|---|
| build/flow_try1 | Utilisation 40%, density 0.60, port budgets 40% | -0.81 after CTS, -0.99 after global routing (placement and global-route estimates) | not reached | not reached | 793 after the second routing iteration, then stopped | not reached |
| build/flow_try2 | Utilisation 30%, density 0.50, port budgets 30%, zero input delay on rst_n and train_grant | -0.384 | 1.490 | 0.179 / 0.074 | 0 | 624 / 1137 |
| build/flow_try3 | Synthesis against the slow Liberty, setup margin 0.1 ns, CTS buffer distance 60 um | -0.274 | 1.502 | 0.187 / 0.111 | 0 | 586 / 1072 |
| build/flow_try4 | Placement density 0.65 | -0.385 | 1.455 | 0.154 / 0.112 | 0 | 697 / 1284 |
| build/flow_run/spec/flow/typical | The settings of attempt 3, run by `make flow` | -0.274 | 1.502 | 0.187 / 0.111 | 0 | 568 / 1042 |
| build/flow_run/spec/flow/typical (commit a7bddec) | Drift check registered in three stages in the RTL, settings of attempt 3 | 0.051 | 1.498 | 0.151 / 0.072 | 0 | 655 / 1210 |

## Attempt 1

The first complete placement missed setup on reg_rdata by 0.81 ns after clock tree repair. The register read is combinational from reg_addr through the 256-bit margin map, and port budgets of 40% of clk_word on each side left it 1.28 ns. The detailed router needed about two minutes an iteration at 46% utilisation and still had 793 violations after the second, so the run was stopped.

## Attempt 2

Port budgets of 30% give the register read 2.56 ns, and reg_rdata no longer fails. Utilisation of 30% routed clean in seven iterations. The worst setup paths all run from `ring_synchronizer.destination` through the sequencer's drift check into its state registers. The global-route estimate put them at -1.04 ns, so the repair there gave up, and the extracted parasitics then gave -0.384 ns. The root buffer of clk_nibble_rx drove 16 sinks against the Liberty fanout limit of 8.

## Attempt 3

Mapping and sizing against the slow Liberty with a larger setup margin recovered 0.11 ns, and a CTS buffer distance of 60 um removed the fanout violation at the clock root. The same sequencer paths still fail, so the remaining miss is in the RTL (see the failure note on the sequencer's drift path).

## Attempt 4

A placement density of 0.65 at the same utilisation packed the cells closer and brought the clock tree repair to -0.05 ns on its placement estimate, but the routed result was 0.11 ns worse than attempt 3, the ring counter fell to -0.002 ns, and routing cost 200 s more CPU. The density went back to 0.50, and `make flow` with the settings of attempt 3 gave the same figures as attempt 3.

## Attempt 5 (RTL)

The drift check in lane_sequencer is registered in three stages (binary count, count change, drift decision), with the window's end two cycles later so that the count still spans 256 cycles. With the flow settings of attempt 3 the routed logic met setup with 0.051 ns at slow and 1.498 ns at fast and hold with 0.151 and 0.072 ns, with no route or antenna violation, 7502 cells at 34.7% utilisation (`build/flow_run`, commit a7bddec; the CI run of commit fc820b3 gave the same figures in 828 s of wall time and 1225 CPU s).

## Attempt 6 (RTL)

The widest-held-span re-centre put the span's walk, its intersection with the two spans before it and the sweep's stop into one clk_word cycle, and setup at slow fell to -1.08 ns (`build/runs/d6_flow`). Registering the measured span took it to -0.005 ns (`build/runs/f6_flow`), and a second register stage between the held span and its judgement is the change that CI ran (failure note on the re-centre's held span).

## Attempt 7 (CI)

With both register stages the CI run of commit 87580aa missed setup at slow by 0.706 ns, and fast met. The worst paths run from the sequencer's `state` to `strobe_target` and `phase` through about 40 single-fanout buffers that the flow's timing repair inserted before the edge walk's logic, so the held span is off the critical path and the walk's own cycle (meter result, clean flag, walk direction, next strobe code) is on it. The next step is to register the clean flag before the walk decides, as the span now is. The row stands in `signoff/pending` until then.

## Attempt 8 (flow)

The global router now reserves half of each routing layer's tracks (0.5 in `flow/fastroute.tcl`, 0.3 before). The detailed router then started from 2462 violations instead of 3057 and the flow took 1489 CPU s instead of 1676, with 0 route violations. Setup at slow moved from -0.706 to -0.629 ns (`signoff sim signoff/echocoil.toml flow`, runs `build/runs/flow_base` and `flow_adj05`, on the RTL of attempt 7). The same 40-buffer chain sits on the worst path. The timing repair after clock tree synthesis inserts it (it is absent from the placed database and present in `4_1_cts.odb`), between the xor of `state[2]` and `state[3]` and the edge walk's logic. Leaving buffering out of the setup repair's moves (`SETUP_REPAIR_SEQUENCE`) had no effect, because the flow's clock tree and global route steps of this ORFS do not pass that variable.

## Attempt 9 (RTL, not aimed at timing)

The drift limit's reset value went from 10 to 9, a constant in `register_block`, because the slow strobe's window margin fell with the clock receiver's change. The flow then met setup with 0.061 ns at slow (the ring counter, `ring_edges.count[0]` to `count[15]`, on the 2.5 ns ring clock) and 1.480 ns at fast, and hold with 0.186 and 0.108 ns, with no route or antenna violation, 9313 cells at 33.2% utilisation (CI run of commit dde171c, flow bench). The sequencer's path from `state[2]` to `strobe_target` now passes 5 buffers and has 0.174 ns; the timing repair after clock tree synthesis did not build the 40-buffer chain of attempts 7 and 8 on this netlist. Nothing in the flow or the sequencer changed, so the met row rests on where this netlist's repair happened to land, and a later RTL change can move it by tenths of a ns either way.
