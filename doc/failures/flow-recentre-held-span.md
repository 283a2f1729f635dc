# Flow: the threshold re-centre's held span misses setup at the slow corner

Once the re-centre took the threshold whose clean strobe span, held over the codes either side, is widest, the routed lane logic missed setup on clk_word at slow by 1.08 ns (`signoff sim signoff/echocoil.toml flow --out build/runs/d6_flow`, commit ac1754a with the drift limit at 10). The failing paths started at the sequencer's state and ended on `phase` and `thr`: the comparator's clean flag, the edge walk that ends the span, the intersection with the two spans before it, its length, the comparison with the widest so far and the sweep's stop all lay in the cycle that received the meter's result. An earlier run of the same logic without the earlier-copy move missed by 0.085 ns from the meter's first error to `aligned_code`.

Fix: the span that a walk ends is registered first, and the re-centre holds it over its neighbours in the next cycle and judges it (widest, peak, stop) in the cycle after, from registers. With only the first stage the flow missed by 0.005 ns from the older span's edge through the intersection to `thr` (`build/runs/f6_flow`); with both, the sweep costs two cycles a threshold code. The logic bench passed its 27 cases on each step (`build/runs/f6_logic`, `build/runs/g6_logic`). In the CI run of commit 87580aa the held span was off the critical path, but setup at slow missed by 0.706 ns on the edge walk's own cycle, through a long chain of buffers that the flow's timing repair inserted (`doc/attempts/flow.md`, attempt 7); that path is still open.
