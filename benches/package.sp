* die packages and pads

* supply and ground of one die
* Two bonds for the supply and two for the ground, each 1.5 mm of 25 um gold wire (about 1 nH/mm
* and 50 mohm/mm), side by side with no mutual coupling counted, which overstates the loop a little.
* The 80 um pad's Metal1 plate sits over field oxide at about 35 aF/um2 (the kit's extraction
* rules), 224 fF with its edge to 240 fF; the ground pad's plate is on its own net.
* The resistor across each bond's inductance keeps the trapezoidal rule from ringing at the bond's
* inner node, which stopped the strobe deck at a segment switch. It sets the bond's impedance only
* above 20 GHz, where skin effect already raises the wire's own loss.
* The supply and ground bonds run side by side, about 40 fF/mm apart, so 60 fF joins their middles. It also
* gives the nodes between inductance and resistance a charge of their own, without which a transient could stop
* at its first step there.
.subckt die_package board_vdd board_vss die_vdd die_vss
Lvdd board_vdd vdd_bond 0.75n
Rvdd_loss board_vdd vdd_bond 100
Rvdd vdd_bond die_vdd 0.0375
XCbond vdd_bond vss_bond cparasitic c=60f
Lvss board_vss vss_bond 0.75n
Rvss_loss board_vss vss_bond 100
Rvss vss_bond die_vss 0.0375
XCpad_vdd die_vdd die_vss cparasitic c=240f
.ends die_package

* one signal into a die
* One bond of 1.5 mm and an 80 um pad, as above.
.subckt signal_pad board die die_vss
Lbond board bond 1.5n
Rbond_loss board bond 200
Rbond bond die 0.075
XCpad die die_vss cparasitic c=240f
.ends signal_pad
