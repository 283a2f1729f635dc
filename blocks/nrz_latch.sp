* set/reset latch for nrz
.subckt nrz_latch set_even set_odd reset_even reset_odd ck_even ck_odd nrz vdd vss

* Junctions are those that the kit's Magic generator draws: 0.34u for each contacted end of a
* finger and 0.38u for a diffusion shared by two, with the drain on the shared one.

* A comparator output is honoured only while its own clock is high. The outputs take
* up to 350 ps to return to zero after their clock falls, which overlaps the next
* half's decision, so each pulse is gated with its clock in the stacks below.

* merge gated set pulses
* An AOI22 gives setb. Each clock half has its own stack of two 2u nmos (set and its clock), and
* the pmos are 0.8u, two parallel pairs in series. Only setb's fall has to be fast, because it
* turns XMUP on, so the pmos are kept small.
XMSN1 setb set_even seta vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN2 seta ck_even vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN3 setb set_odd setc vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN4 setc ck_odd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP1 setm set_even vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMSP2 setm ck_even vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMSP3 setb set_odd setm vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMSP4 setb ck_odd setm vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* pull nrz high on a set
* 3u pmos into about 20 fF of load gives an edge near 30 ps
XMUP nrz setb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* pull nrz low on a gated reset
* Each clock half has its own stack of two 1.5u nmos (reset and its clock), which is weaker than
* XMUP's 3u. The reset path has no gate ahead of it, so nrz still falls sooner after reset than it
* rises after set (64 against 84 ps in frontend_pattern at typical).
XMDN1 nrz reset_even resa vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMDN2 resa ck_even vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMDN3 nrz reset_odd resc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMDN4 resc ck_odd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* hold nrz between pulses
XMKN1 hold nrz vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP1 hold nrz vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* long and narrow feedback so that either driver overrides it at a few percent of its current
* 0.3u is the narrowest width that the kit's generator draws without a dogbone, so the length
* doubles to keep the old 0.15u by 1u strength.
XMKN2 nrz hold vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP2 nrz hold vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends nrz_latch
