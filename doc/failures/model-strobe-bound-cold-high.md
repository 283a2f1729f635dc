# model bench: the strobe runs' delay bound was too short cold at the high supply

The strobe runs change a code only after the clock edges measured at the previous code have left the line, and they find that moment from a straight-line bound on the line's delay chosen by the receive supply. At cold_high (typical process, -40 C, 1.26 V) the bench took the fast corner's bound of 1.05 to 2.1 ns, but typical transistors give a slower line than fast ones at that supply, and `benches/drift_run.py` stopped with "strobe codes 48 to 51: clock edge 17 never leaves the line" (`build/drift_run/cold_high/spec/model/cold_high/command.log`). The corner now takes typical's bound of 1.35 to 3.0 ns by its name. Giving the whole high supply typical's bound would have lengthened every strobe run at fast by up to 0.9 ns of settled clock, which the unit test on the bounds rejects.
