# termination: TopMetal1 tab narrower than its rule

The capacitor's top plate reaches its cm island through a TopMetal1 tab and two TopVia1 on a Metal5 island beside the bottom plate. The first tab was 2 um high, but each TopVia1 landing is 1.26 um square and the two stood 1.04 um apart, so their corners stuck out of the tab. KLayout reported TM1.a (minimum width 1.64 um) and TM1.b (minimum space or notch 1.64 um) at both landings. The tab is now 2.4 um high and covers both landings, and the cell has no DRC error.
