* receiver front end
.subckt rx_frontend rxp rxn ck_even ck_odd
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ thr0 thr1 thr2 thr3 thr4 nrz dec0 dec1 dec2 dec3 vdd_termination vdd_comparator vdd_latch vss

* supplies
* The termination, the comparators and the latch have their own supply pins, joined at the pad ring, so that each
* block's current can be read apart.

* coil termination
Xterm rxp rxn vdd_termination vss termination

* even comparators
Xcmp0 rxp rxn ck_even trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 thr0 thr1 thr2 thr3 thr4
+ set_even miss0 dec0 vdd_comparator vss strongarm
Xcmp1 rxn rxp ck_even trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 thr0 thr1 thr2 thr3 thr4
+ reset_even miss1 dec1 vdd_comparator vss strongarm

* odd comparators
Xcmp2 rxp rxn ck_odd trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 thr0 thr1 thr2 thr3 thr4
+ set_odd miss2 dec2 vdd_comparator vss strongarm
Xcmp3 rxn rxp ck_odd trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 thr0 thr1 thr2 thr3 thr4
+ reset_odd miss3 dec3 vdd_comparator vss strongarm

* nrz rebuild
Xlatch set_even set_odd reset_even reset_odd ck_even ck_odd nrz vdd_latch vss nrz_latch

.ends rx_frontend
