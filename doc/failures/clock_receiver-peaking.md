# clock_receiver: peaking raised the return lobe

Source degeneration of 4 kohm with 180 fF was added to the first gain stage to favour the short main lobe over the longer return lobe. In the private clock_doublet deck with the stand-in transmitter (typical) the return lobe at the detectors grew from 0.40 to 0.61 of the main lobe, because the high-pass part of the peaking adds an undershoot after the main lobe that has the sign of the return lobe. The degeneration was taken out, and the gain stages are kept flat.
