# StrongARM trim jumped at zero

The first trim put the four magnitude segments on the inn side and a 16-step segment on the inp side for trim4, so code 0x10 meant +16 steps and code 0x0F meant -15. The offset jumped by 9.6 mV between codes -1 and 0, and a search that treats trim4 as a sign could not converge across zero. The trim is now sign and magnitude. Each magnitude bit has a segment on both sides, and trim4 switches the tail connection of one side's segments, so codes 0x00 and 0x10 read the same flip point within the 0.16 mV resolution of the nominal sweep.

A current bank on auxtail was tried first for the new trim, steered to dp or dn by the sign. Its step depended on the charge its floating source node kept from the reset phase, and with the raised input common mode the threshold bank of the same kind even changed sign in a single decision from rest (code 4 read -4.5 mV instead of about +18 mV). Switched input width does not depend on that charge, so it was kept for the trim.
