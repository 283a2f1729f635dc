# model bench: the strobe's place in the UI read half a UI off when it fell on a data edge

On the extracted front end the comparator's aperture centre moved to 78 ps after ck_even at typical, and at strobe code 0 that put the centre within a few ps of a data edge. The clock path's measurement took, for each strobe edge, the time from the latest data edge to the aperture centre and averaged them. Some centres fell just after an edge and read a few ps, others just before it and read almost a UI, and the plain mean of the odd phase came out at 540 ps, which the even-odd unwrap turned into -260 ps against 1.4 ps for the even phase. The model then saw the two phases 262 ps apart, and the window at typical fell from 0.30 to 0.056 UI while the transistor lane carried its bits without error at an eye of 250 ps. The times are now averaged as phases of the UI, and the window at typical reads 0.3039 UI on the same figures.
