echocoil lane datasheet
=======================

echocoil is an inductive die-to-die PHY lane in IHP SG13G2 (sg13_lv devices, rppd resistors and cap_cmim capacitors). It carries NRZ data from a transmitting die to a receiving die stacked face-to-back above it. Each data transition becomes a shaped current pulse in a coil, and the coil above it on the other die sees the pulse as a voltage doublet. A forwarded half-rate clock crosses on its own coil pair, is rebuilt by a clock receiver, placed by a trained strobe line, and clocks four StrongARM comparators. Even and odd comparators look for the doublet's main lobe at a plus and a minus threshold, and their return-to-zero detections set and reset a latch that rebuilds the NRZ. A 1:4 deserialiser and the lane logic return 8-bit words on the receiving die's own word clock.

The lane has no TSV, level shifter or ESD device. Each die has its own supply and its own ground (vdd and vss on the transmitting die, vdd_rx and vss_rx on the receiving die). The lane carries no ground between the dies, and in the benches the two grounds meet only at the board reference, through each die's package.

Two techniques set the lane apart. The transmitter turns its H-bridge segments on one after another within an on-time set by an rppd and cap_cmim delay, so the coil current ramps nearly linearly and the received main lobe stays flat for much of the pulse. The receiver samples the coil voltage only at the strobe instant, with no continuous-time amplifier in the data path, and rejects the doublet's return lobe by timing. Its offsets, threshold and strobe are trained on the link itself.

.. list-table:: Lane summary
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Data rate
     - 1.25 Gb/s NRZ, a unit interval (UI) of 800 ps
   * - Forwarded clock
     - 625 MHz, on its own coil pair at least 600 um from any data lane
   * - Logic clocks
     - word clock 156.25 MHz (8-bit words), nibble clock and quarter-rate phases 312.5 MHz
   * - Coils
     - 300 um across, 5 turns of 5 um TopMetal2 at a 6.3 um space, 11.5 nH, Q of 4 at 1 GHz
   * - Coupling
     - k of 0.22, with two aggressor lanes at 590 um pitch
   * - Supplies
     - 1.2 V ±5% on each die, with its own ground
   * - Temperature
     - -40 to 125 °C

The channel is the project's own coupled-coil model. It holds k at the specification's figure, although a Neumann sum across the real 80 um of die and glue gives 0.283, and it computes the couplings to the aggressors and the clock pair at the same magnetic spacing. No compliance with any standard is claimed.

Connecting the lane
-------------------

Analog blocks
~~~~~~~~~~~~~

Every block is a hand-written SPICE subcircuit in ``blocks/``. The receive front end, ``rx_frontend``, is the one drawn block. It contains the data coil's termination, the four StrongARMs and ``nrz_latch``, and you connect it as one cell.

.. list-table:: Block ports
   :header-rows: 1
   :widths: 18 8 40 34

   * - Block
     - Die
     - Ports
     - Connection
   * - serialiser
     - TX
     - d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss
     - d0..d3 from ``tx_nibble``, ck0..ck270 the 312.5 MHz quarter-rate phases, dout to pulse_generator din
   * - pulse_generator
     - TX
     - din width0 width1 up dn vdd vss
     - width0, width1 from ``tx_width``, up and dn to hbridge
   * - hbridge
     - TX
     - up dn code0 code1 code2 coilp coiln vdd vss
     - code0..code2 from ``tx_code`` (units 1, 2 and 4), coilp and coiln to the data coil
   * - clock_pulse_generator
     - TX
     - din up dn vdd vss
     - din is the forwarded clock, gated by ``clock_enable``. The on-time is fixed and has no width code.
   * - clock_hbridge
     - TX
     - up dn coilp coiln vdd vss
     - drives the clock coil at a fixed strength
   * - termination
     - RX
     - rxp rxn vdd vss
     - the clock coil's termination (the data coil's is inside rx_frontend)
   * - clock_receiver
     - RX
     - ckp ckn ck vdd vss
     - ckp and ckn from the clock coil, ck to strobe_line
   * - strobe_line
     - RX
     - ckin on1..on63 ckout vdd vss
     - on1..on63 from ``strobe_on``, a thermometer code, and ckout to clock_buffers
   * - clock_buffers
     - RX
     - ck ck_even ck_odd ck0 ck90 ck180 ck270 vdd vss
     - ck_even and ck_odd to rx_frontend, ck0..ck270 to the deserialiser
   * - rx_frontend
     - RX
     - rxp rxn ck_even ck_odd trim0_0..trim3_4 thr0..thr4 nrz dec0..dec3 vdd_termination vdd_comparator vdd_latch vss
     - trimN_0..trimN_4 from ``trimN``, thr0..thr4 from ``thr``, nrz and dec0..dec3 to the deserialiser. Join the three supplies at the pads.
   * - deserialiser
     - RX
     - nrz dec0..dec3 sel0 sel1 sel2 ck0 ck90 ck180 ck270 q0..q3 ck_nibble vdd vss
     - sel0..sel2 from ``cal_sel``, q0..q3 to ``rx_nibble``, ck_nibble to ``clk_nibble_rx``
   * - decoupling
     - both
     - vdd vss
     - one on each die's supply
   * - strobe_ring
     - RX
     - enable ring vdd vss
     - enable from ``ring_enable``, ring to ``ring``, on vdd_rx beside the strobe line so that both see the same supply and temperature

In rx_frontend, comparator 0 drives set_even, 1 reset_even, 2 set_odd and 3 reset_odd, and ``trim0`` to ``trim3`` and ``dec0`` to ``dec3`` follow the same order. Bit 4 of each trim code is the sign and bits 3 to 0 are the magnitude, so codes 0x00 and 0x10 are both zero trim.

The figures in this datasheet assume that each die reaches its board supply through its own package of two supply and two ground bonds of 1.5 mm with 80 um pads, with the decoupling block on the die (1.2 nF of gate oxide, 300 pF direct and 900 pF behind 1.5 ohm of rppd). The bench clocks and data enter the transmitting die through 50 ohm, a bond and a pad, then kit buffers.

lane_logic
~~~~~~~~~~

``lane_logic`` (``rtl/``) is one SystemVerilog top that serves both dies. The transmitting die uses its transmit side and the receiving die its receive side. On the transmitting die, tie ``clk_nibble_rx``, ``rx_nibble`` and ``ring`` low, so its receive side waits in its start step and never raises ``train_request``. On the receiving die, tie ``tx_word`` low and leave ``tx_nibble`` open.

.. list-table:: lane_logic ports
   :header-rows: 1
   :widths: 26 8 16 50

   * - Port
     - Dir
     - Clock
     - Function
   * - clk_word
     - in
     -
     - the die's own 156.25 MHz word clock. Both dies take it from the package reference, so the two word clocks share one frequency at an unknown phase.
   * - clk_nibble_tx
     - in
     -
     - 312.5 MHz, from the same source as clk_word and in phase with ck0 (transmitting die). The serialiser captures the whole of tx_nibble on ck270, so a clock on another phase can change tx_nibble at the capture.
   * - clk_nibble_rx
     - in
     -
     - ck_nibble from the deserialiser (receiving die)
   * - rst_n
     - in
     - async
     - active-low reset, released synchronously in each clock domain
   * - tx_word[7:0]
     - in
     - clk_word
     - payload
   * - tx_nibble[3:0]
     - out
     - clk_nibble_tx
     - to serialiser d0..d3, bit k to dk, bit 0 sent first
   * - tx_code[2:0], tx_width[1:0]
     - out
     - clk_word
     - strength and width codes from registers 0x02 and 0x03
   * - rx_nibble[3:0]
     - in
     - clk_nibble_rx
     - from deserialiser q0..q3, bit k from qk
   * - rx_word[7:0], rx_valid
     - out
     - clk_word
     - aligned word and its valid flag
   * - trim0..trim3[4:0], thr[4:0]
     - out
     - clk_word
     - comparator trims and threshold to rx_frontend
   * - strobe[5:0]
     - out
     - clk_word
     - the strobe code in binary, for observation
   * - strobe_on[63:1]
     - out
     - clk_word
     - the strobe code as a registered thermometer to strobe_line on1..on63. One code step changes exactly one bit.
   * - cal_sel[2:0]
     - out
     - clk_word
     - deserialiser calibration select. Bit 2 high passes the held decision of comparator cal_sel[1:0].
   * - train_request
     - out
     - clk_word
     - the receiving die asks for the training pattern
   * - train_grant
     - in
     - async
     - the training pattern is sent while it is high (synchronised inside)
   * - ring_enable, ring
     - out, in
     - ring
     - strobe_ring control and output, counted in its own domain and read through Gray code
   * - status[9:0]
     - out
     - clk_word
     - status bits, also in registers 0x01 and 0x14
   * - clock_enable
     - out
     - clk_word
     - transmitting die only. Gates the forwarded clock and is held low during and after reset (see Reset order).
   * - reg_addr[6:0], reg_wdata[7:0], reg_write, reg_rdata[7:0]
     - in, out
     - clk_word
     - register bus. A write takes effect on the clock edge with reg_write high, and reg_rdata follows reg_addr.

The parameter ``DRIFT_LIMIT`` sets the reset value of register 0x15. In the logic testbench, ``rx_word`` repeated ``tx_word`` 7 to 8 words later (RTL, on a bit-level stand-in of the lane).

Registers
---------

Every register sits on the die's word clock. Unlisted addresses read 0. The transmitting die uses 0x02 and 0x03, and the receiving die the rest.

.. list-table:: Register map
   :header-rows: 1
   :widths: 9 9 9 14 59

   * - Address
     - Bits
     - Access
     - Reset
     - Function
   * - 0x00
     - 0
     - W
     - 0
     - writing 1 requests a margin scan
   * - 0x00
     - 1
     - W
     - 0
     - writing 1 restarts training from the start step (0x00 reads 0)
   * - 0x01
     - 7:0
     - R
     - 0x00
     - status[7:0]
   * - 0x02
     - 2:0
     - RW
     - 7
     - ``tx_code``, the H-bridge strength
   * - 0x03
     - 1:0
     - RW
     - 1
     - ``tx_width``, the pulse width code
   * - 0x04
     - 7:0
     - RW
     - 5
     - ``thr_floor``, the lowest threshold code that training may use (values above 31 act as 31)
   * - 0x05
     - 7:0
     - RW
     - 32
     - ``ui_codes``, the number of strobe codes in one UI
   * - 0x06
     - 5:0
     - R
     - 0
     - trained strobe code
   * - 0x07
     - 4:0
     - R
     - 0
     - trained threshold code
   * - 0x08 to 0x0b
     - 4:0
     - R
     - 0
     - trim codes of comparators 0 to 3 (bit 4 the sign)
   * - 0x0c
     - 2:0
     - R
     - 0
     - word alignment slip in bits
   * - 0x0d
     - 7:0
     - R
     - 0
     - PRBS7 checker bit errors since the last training or retrain ended, saturating at 255. Sixteen received zeros in a row also set it to 255.
   * - 0x0e
     - 7:0
     - RW
     - 0
     - margin scan's first strobe code
   * - 0x0f
     - 7:0
     - RW
     - 4
     - margin scan's strobe stride
   * - 0x10
     - 7:0
     - RW
     - 0
     - margin scan's first threshold code
   * - 0x11
     - 7:0
     - RW
     - 4
     - margin scan's threshold stride
   * - 0x12, 0x13
     - 7:0
     - R
     - 0
     - word cycles that the last full training took from reset, restart or a lost clock, low and high byte, saturating at 0xffff
   * - 0x14
     - 1:0
     - R
     - 0
     - status[9:8]
   * - 0x15
     - 7:0
     - RW
     - ``DRIFT_LIMIT``
     - drift limit, the change of the ring count over 256 cycles that starts a retrain
   * - 0x16
     - 0
     - RW
     - 1
     - drift monitor enable. With it cleared no drift check runs.
   * - 0x20 to 0x3f
     - 7:0
     - R
     - 0
     - margin map, 256 bits

The checker is a self-synchronising PRBS7 checker, so register 0x0d counts meaningful errors only while the words carry PRBS7 (the training pattern, or a PRBS7 payload of your own).

.. list-table:: Status bits (read only, reset 0)
   :header-rows: 1
   :widths: 10 12 10 68

   * - status
     - Address
     - Bits
     - Function
   * - 0
     - 0x01
     - 0
     - Trained. Set when training ends and kept through a drift retrain. Cleared by a restart, a lost forwarded clock or a time-out.
   * - 3:1
     - 0x01
     - 3:1
     - The step that stopped training (1 calibrate, 2 coarse, 3 threshold, 4 align, 5 fine, 6 re-centre, 7 ring), or 0. Cleared by a restart or a lost forwarded clock.
   * - 4
     - 0x01
     - 4
     - Forwarded clock lost (see Lost forwarded clock).
   * - 5
     - 0x01
     - 5
     - A drift retrain has run since reset.
   * - 6
     - 0x01
     - 6
     - Margin scan done and the trained codes restored. Cleared when the next scan starts or training restarts.
   * - 7
     - 0x01
     - 7
     - Training in progress, from the forwarded clock's arrival to the end of the ring step, and during a drift retrain.
   * - 8
     - 0x14
     - 0
     - The stop in bits 3:1 came from the limit on waiting for the grant, not from the step's own time-out. Cleared with bits 3:1.
   * - 9
     - 0x14
     - 1
     - The last margin scan reached its cycle limit and stopped, so its map is incomplete. Cleared when the next scan starts or training restarts.

Bring-up and training
---------------------

Before training
~~~~~~~~~~~~~~~

Your control path must carry the receiving die's ``train_request`` to ``train_grant`` on both dies, and drop the grant when the request falls. The two grants must rise within 48 word cycles of each other, because the receiving die times its calibration from its own grant against the transmitting die's preamble. A step that waits for the grant stops after 2048 cycles, and the preamble takes up to 832 of them, so the grant must rise within 1200 word cycles (7.7 us) of the request. The training times in this datasheet come from the logic testbench, whose control path raises both grants within five word cycles of the request.

After releasing reset, write the transmitting die's 0x03 with the width code that the model bench gives for your corner (2, 1 and 3 at typical, slow and fast), the code with the widest window at the trained threshold. Leave 0x02 at 7, the full strength that every figure here used. On the receiving die, write 0x04 with the lowest code that puts the threshold at 20 mV or more at the comparator input, and 0x05 with the strobe codes in one UI (one UI times 63 over the strobe range). Up to code 7, the threshold at code c is the comparator's threshold at code 0 plus c threshold steps, so the floor is the code (20 mV - threshold at code 0) / step, rounded up. The model bench measures the step between codes 1 and 7, which covers every code that training has used. Above code 7 the step shrinks, so a higher code gives less threshold than this rule. The model bench gives both registers for its corner. The CI run of commit fc820b3 used thr_floor 4 at every corner, from before the threshold at code 0 was counted, and ui_codes 34, 21 and 54 at typical, slow and fast. Counting it (4.9, 6.3 and 5.0 mV in the model bench runs of commit cde61a5), the floor is code 3 at every corner.

Calibration runs at threshold code 0 and trims each comparator's flip point there towards zero, so it also takes out as much of the threshold at code 0 as whole trim steps allow. At typical and fast that is less than one trim step and the trims stay at 0. At slow (6.4 mV against a trim step of 4.5 mV) every trim takes +1 on the model's table, and code 3 then sits at about 18.5 mV rather than 23 mV. The floor does not account for this. Write these registers as soon as each die leaves reset. The receiving die first reads 0x04 and 0x05 at the end of calibration, so a later write there takes effect only after a restart.

Reset order
~~~~~~~~~~~

There is no required order, and either die can be reset alone. The transmitting die holds ``clock_enable`` low during its reset and for 128 word cycles after it. The receiving die waits for the forwarded clock, then raises ``train_request`` and starts training. Because the forwarded clock does not pass through lane_logic, the 128-cycle gap is how the receiving die learns of a transmitter reset.

Training steps
~~~~~~~~~~~~~~

Every rise of the grant makes the transmitting die send a quiet preamble of 768 words with no transitions, then PRBS7 with the alignment word 0xF0 every 128 words. The receiving die runs the steps below in order. A step's timer counts only while the step is not waiting for the grant or the preamble. A time-out stops the sequencer with the step's code in status bits 3:1, and it stays stopped until you restart it.

.. list-table:: Training steps
   :header-rows: 1
   :widths: 14 8 60 18

   * - Step
     - Code
     - What runs
     - Time-out (word cycles)
   * - Start
     - 
     - waits for 64 cycles of FIFO writes from the forwarded clock
     - none
   * - Calibrate
     - 1
     - a 5-bit sign-magnitude trim search on each comparator in turn, through the deserialiser's calibration mux, during the quiet preamble
     - 640
   * - Coarse
     - 2
     - every fourth strobe code at the threshold floor, 32 words a code
     - 840
   * - Threshold
     - 3
     - the lowest clean threshold at or above the floor at the best coarse code, then the highest
     - 640
   * - Align
     - 4
     - bit slip until the alignment word arrives twice, 128 words apart
     - 400
   * - Fine
     - 5
     - every strobe code within half a UI of the aligned code, 32 words a code with the alignment word skipped, then a check that the alignment word still sits in its frame position. It runs again for each move to an earlier copy of the eye, as the frame check alone.
     - 2900
   * - Re-centre
     - 6
     - the threshold code, from the floor up, whose clean strobe span around the aligned code is widest when held over the codes either side of it, the lower code on a tie. Then the strobe moves to the earliest copy of the eye that is whole or cut only by code 0.
     - 2900 for each threshold and each copy
   * - Ring
     - 7
     - the ring reference count, 256 cycles after 16 of warm-up
     - 300

If the fine step finds the alignment word one bit off, its strobe has moved onto the copy of the eye one UI away, and the slip moves by a bit with it.

The re-centre judges each threshold code by its held span, the strobe codes that are clean at that code and at the codes one above and one below it. The chosen threshold therefore keeps a code of voltage margin (about 5.6 mV, six sigma of the noise) on each side, as DDR4 reference-voltage training keeps a passing range of Vref around its setting. The code below the floor is measured but never chosen. With a floor of 0, code 0 has no code below it and is not chosen.

The thresholds are measured upwards from the code below the floor. The search stops at code 31, or once a span has fallen below the widest seen so far and is no wider than the best held span, since no higher code can then hold a wider one while the span against the threshold has a single peak. The clean span at each threshold is found by walking each edge a code at a time from the last span measured. A clean first code walks outward until a code is dirty, and a dirty one walks inward until a code is clean. A threshold whose edges stay put takes four probes of 32 words. The strobe then takes the centre of the held span. Only the edges are probed, so a dirty code inside the span is not seen. If no threshold holds a span, the fine sweep's threshold and run are kept.

The strobe range holds more than a UI at typical and slow, so the eye repeats every ui_codes codes. While the widest span's lower edge lies more than ui_codes above code 0, the re-centre measures the copy one UI earlier in the same way, starting one UI below the present edges. A copy that is clean down to code 0, or out to the end of its half-UI window, is not whole and is not taken. A whole copy becomes the new strobe centre, the slip moves on by a bit, and the fine step's frame check confirms it before the next copy down is tried. Each code of strobe line left in the clock path adds its jitter and supply sensitivity, which is why the earliest copy is used.

A copy that is clean from code 0 up is cut by the end of the line, not by the eye, and it is taken when the held span, moved down to that copy's upper edge, starts at code 0 or above. The strobe then moves down by the distance between the two upper edges, so it sits at the copy's centre. That distance is used rather than ui_codes, because ui_codes is rounded to a whole code. The slip and the frame check follow as for a whole copy. On the model's slow table of run c6_slow the strobe moves from code 23 (871 ps of line) to code 3 (104 ps).

The threshold step passes only where the lobe clears the floor, so a transmit code too weak to be detected ends in a time-out of step 3. The logic testbench shows this at ``tx_code`` 1 (status 0x006) on its stand-in, which scales the lobe by tx_code/7. That case tells nothing of the chip's weak codes. No transistor run here drives code 1, and it is not known to be too weak on the bridge.

.. figure:: training_trace.png
   :width: 100%

   Codes against time during bring-up in the logic testbench's bringup case (RTL against the model's typical table), drawn by ``make plots`` from the CI run of commit 5bd5d4f. The trims move during calibration in step 1, the strobe sweeps coarsely in step 2, the threshold steps up in step 3, and the fine sweep of step 5 and the threshold re-centre of step 6 follow, the re-centre walking each span's edges at every threshold code.

If training stops, read 0x01 and 0x14. Bit 8 set means your grant never came, so check the control path. A stop in step 3 means that no threshold at or above the floor was clean, which a weak transmit code or too high a floor causes. Write 0x00 with bit 1 set to restart.

Margin scan
~~~~~~~~~~~

Once trained, write 0x00 with bit 0 set. A request made during training waits until training ends. The scan starts once the grant has been low for 32 cycles, raises ``train_request`` and so interrupts your payload, then measures 16 strobe columns against 8 threshold rows, 16 words a cell. Column c runs at strobe code start + c × stride (registers 0x0e and 0x0f), capped at 63, and row r at threshold code start + r × stride (registers 0x10 and 0x11), capped at 31. When the scan ends it restores the trained codes, drops the request and sets status bit 6. A scan took 4338 word cycles in the logic testbench, and one that reaches 8192 cycles stops and sets bit 9 as well.

Each cell holds a 2-bit class. The cell of column c and row r is in register 0x20 + 4r + c/4 (integer division), in bits 2(c mod 4) + 1 and 2(c mod 4).

.. list-table:: Margin map classes
   :header-rows: 1
   :widths: 12 88

   * - Class
     - Bit errors in the cell's 16 words
   * - 0
     - none
   * - 1
     - 1 to 3
   * - 2
     - 4 to 15
   * - 3
     - 16 or more, or a dead cell (16 zeros in a row)

With the reset start and stride, the map covers strobe codes 0 to 60 and threshold codes 0 to 28. A row's threshold follows the rule of code 0 plus code times step only up to code 7. Above it the step shrinks, so the upper rows lie closer together in voltage than their codes suggest. The trained point should sit in a block of class 0 cells along the strobe. The re-centre keeps one code of threshold margin each way, so the cell two codes below the trained point can still lie in the quiet band and be dirty. In the logic testbench the scan found the trained point (strobe 25, threshold 4) clean with its neighbours (CI run of commit 5bd5d4f).

.. figure:: margin_scan.png
   :width: 100%

   Margin map read back after training in the logic testbench's margin_scan case (RTL against the model's typical table), drawn by ``make plots`` from the CI run of commit 5bd5d4f.

Drift monitor and retrain
~~~~~~~~~~~~~~~~~~~~~~~~~

After training, and while 0x16 bit 0 is set, the logic enables ``strobe_ring`` every 65536 word cycles (0.42 ms) and counts its edges for 256 cycles. Your payload keeps flowing during the count. When the count has moved from the reference taken at training by more than the drift limit in 0x15, the logic raises ``train_request``, re-runs the fine strobe step and the threshold re-centre within half a UI of the aligned code, moves to the earliest copy, and takes a new reference. Status bit 5 records it. If drift has carried the eye past an end of the strobe range, the strobe moves to the neighbouring copy of the eye and the slip moves by a bit. A retrain interrupted the payload for 3664 to 6873 word cycles (23.4 to 44.0 us) in the logic testbench's drift cases, grant path included (logic bench run ``logic7_p2``, RTL against the bench's tables).

``strobe_ring`` is a ring of 22 strobe line stages closed through a NAND gate, with two of the line's load segments on at every node, so its period follows the receive clock path over process, supply and temperature. The model bench runs it at each corner and prints its period, its count over 256 word cycles, the receive clock path's delay at the trained strobe code and the strobe's place against the model's eye centre.

.. list-table:: Drift monitor (model bench, schematic, CI run of commit 5bd5d4f)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - Ring period (ps)
     - 4277.7
     - 6576.8
     - 2804.2
   * - Ring count over 256 word cycles
     - 383.0
     - 249.1
     - 584.3
   * - Trained strobe code
     - 25
     - 23
     - 10
   * - Receive clock path at the trained code (ps)
     - 2026.7
     - 2954.6
     - 1169.3
   * - Strobe against the model's eye centre (ps)
     - -1.7
     - -18.4
     - 10.8

The drift limit is the count change that moves the receive clock path by the smaller of the margins from the trained strobe to the window's edges, less one count. The model bench prints both margins at every corner, and the smaller over fast and slow is the early margin at slow, 94.9 ps (model bench runs ``/work/runs/model_final_fast`` and ``model_final_slow``, schematic). Because the count is the 256-cycle window over the ring period, a count is worth more of the path where the ring is slow: 8.97 ps at slow for the strobe code trained at fast, which gives 9.6 counts, against 23.8 counts on the mean slope between fast and slow (``make drift-limit``). The reset value of register 0x15 is therefore 9, and a retrain starts once the count has moved by 10. If you know your dies stay near one corner, you can write a larger limit and retrain less often.

Lost forwarded clock
~~~~~~~~~~~~~~~~~~~~

When the FIFO sees no write for 64 word cycles, status bit 4 rises, the trained flag clears, and the sequencer returns to its start step. When the clock returns, a full training runs, word alignment included. A reset of the transmitting die reaches the receiving die this way. A reset of the receiving die alone needs nothing from you beyond the grant path, because the transmitting die sends the pattern whenever its grant is high.

Electrical characteristics
--------------------------

Every table in this section comes from the signoff run of commit 5bd5d4f in CI at the three corners below, unless it names another run. Paragraphs and plots that name the CI run of commit fc820b3 or 87580aa describe the design before the sixth window attempt or before the trim and deserialiser changes (lanes at 450 um, trim caps of 17 and 33 fF, the midpoint threshold). The Bench column names the bench of that run. Source says what was simulated:

- schematic, the hand-written block netlists with junction areas and estimated wire loads
- extracted, the receive front end as Magic's extraction of its layout with wiring capacitance (every deck that holds rx_frontend simulates it)
- model, the Python lane model on block figures from the same bench and corner
- RTL, lane_logic in Icarus against the model's table

.. list-table:: Corners (both dies at the same corner)
   :header-rows: 1
   :widths: 16 14 22 16 32

   * - Corner
     - Devices
     - vdd and vdd_rx
     - Temperature
     - rppd, cap_cmim, HBT
   * - typical
     - tt
     - 1.2 V
     - 25 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 °C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 °C
     - bcs

Specification rows
~~~~~~~~~~~~~~~~~~

Each row is judged at every corner unless its limit says otherwise, and some bind at one corner. The window rows are model estimates at a BER of 1e-12, and the two rows below them give the noise and jitter that the estimate assumes.

.. list-table:: The specification's rows
   :header-rows: 1
   :widths: 28 14 10 10 10 18 10

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - Source
     - Bench
   * - Received main lobe at the comparator input, code 7, smallest over the four width codes (mV)
     - at least 60, binds at slow
     - 112.5
     - 75.4
     - 149.3
     - schematic transmitter, extracted front end
     - model
   * - Comparator offset after trim, worst of four over 20 mismatch samples (mV)
     - at most 10
     - 8.56
     - 7.92
     - 8.75
     - extracted
     - offset
   * - Largest strobe step (ps)
     - at most 50, binds at slow
     - 25.8
     - 42.2
     - 16.8
     - schematic
     - model
   * - Strobe range (ps)
     - at least 800, binds at fast
     - 1507
     - 2398
     - 938
     - schematic
     - model
   * - Data-path energy, PRBS7 (pJ/bit)
     - at most 6.5 at typical only, stretch 4.0
     - 4.90, stretch missed
     -
     -
     - schematic, extracted front end
     - lane
   * - Sampling window (UI)
     - at least 0.3, binds at slow
     - 0.4308
     - 0.3071
     - 0.4112
     - model
     - model
   * - Sampling window with a 30 um lateral misalignment (UI)
     - stretch, at least 0.2
     - 0.4277
     - 0.3072
     - 0.4075
     - model
     - model
   * - Noise sigma N assumed by both windows (mV)
     -
     - 0.76
     - 0.96
     - 0.61
     - extracted front end, .noise
     - model
   * - Random jitter tau_j assumed by both windows (ps)
     -
     - 1.79
     - 2.73
     - 1.13
     - schematic and extracted, .noise
     - model
   * - Training from reset (us)
     - at most 50
     - 30.36
     - 30.61
     - 41.34
     - RTL
     - model
   * - Pulse peak, model against lane (%)
     - at most 20
     - 2.82
     - 1.52
     - 3.91
     - model, schematic, extracted
     - lane
   * - Eye at the trained threshold, model against lane (%)
     - at most 20
     - 2.16
     - 2.46
     - 0.88
     - model, schematic, extracted
     - lane
   * - PRBS7 bit errors in the transistor lane
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted front end
     - lane
   * - PRBS7 bits compared
     - at least 254
     - 254
     - 254
     - 254
     - schematic, extracted front end
     - lane
   * - Logic testbench failures and cases
     - 0, at least 4
     - 0 in 27
     -
     -
     - RTL, on the model's typical table
     - logic

.. list-table:: lane_logic through the stock OpenROAD flow (flow bench, routed layout with the platform's OpenRCX parasitics, 5% derate)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow
     - fast
     - Limit
     - Row
   * - Worst setup slack (ns)
     - 0.061
     - 1.480
     - at least 0
     - setup_slack
   * - Worst hold slack (ns)
     - 0.186
     - 0.108
     - at least 0
     - hold_slack
   * - Detailed-route and antenna violations
     - 0
     -
     - 0
     - route_violations
   * - Slew, capacitance and fanout violations
     - 0
     - 0
     -
     -

The flow times clk_word at 6.4 ns, clk_nibble_tx and clk_nibble_rx at 3.2 ns and the drift monitor's ring at 2.5 ns, below strobe_ring's shortest period of 2.80 ns at fast. The crossing constraints come from the comments beside each module in ``rtl/``. The routed block holds 9313 cells on a core of 0.464 mm2 at 33.2% utilisation (CI run of commit 5bd5d4f). The worst setup path at slow is the ring counter's carry on the 2.5 ns ring clock (0.061 ns), and the sequencer's path from its state to strobe_target follows with 0.174 ns. On earlier netlists the flow's timing repair put about 40 buffers on the sequencer's path and missed setup by up to 0.706 ns, so this margin rests on where the repair lands ("Flow" attempts 7 to 9).

The eye comparison sets the lane's eye, folded from its comparator input at the trained threshold, against the model's prediction of the same runs. At typical, slow and fast the lane's eye was 369.4, 316.6, 363.0 ps against 377.4, 324.4, 366.2 ps, and the lane's main lobe 115.35, 76.07, 158.22 mV against the model's 112.10, 74.91, 152.04 mV.

Transistor lane
~~~~~~~~~~~~~~~

The lane bench trains lane_logic on the model's table, puts the trained codes into the whole transistor lane (the data transmitter, the forwarded clock path, the coupled-coil channel with two aggressor coils on their own PRBS7 seeds, rx_frontend as extracted and the deserialiser) and compares the deserialiser's words with the bits sent. The bits compared and their errors at each corner are the PRBS7 rows of the specification's table above. The aggressor coils are driven at both terminals with the code-7 transistor transmitter's recorded terminal voltages through the bridge's idle output resistance, which the bench fits on its own pulse run.

.. list-table:: PRBS7 runs on transistors (lane bench)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - PRBS7 patterns held by the compared bits
     - 127 of 127
     - 127 of 127
     - 127 of 127
   * - Trained strobe code
     - 25
     - 23
     - 10
   * - Trained threshold code (mV at the comparator input)
     - 3 (21.6)
     - 3 (23.0)
     - 5 (34.4)
   * - Width and strength codes
     - 2, 7
     - 1, 7
     - 3, 7
   * - Trim codes of the four comparators
     - 0, 0, 0, 0
     - 1, 1, 1, 1
     - 0, 0, 0, 0
   * - Largest droop of vdd at the bridge (mV)
     - 13.80
     - 10.57
     - 14.49
   * - Largest droop of vdd_rx at the front end (mV)
     - 0.72
     - 0.53
     - 1.02
   * - Bridge's idle output resistance (ohm)
     - 25.64
     - 36.07
     - 21.77
   * - Samplers' data setup and hold on their local phases, and the spread of data changes before the edges (ps)
     - 418.7, 321.2, 44.6
     - 252.6, 464.8, 65.4
     - 538.9, 221.2, 29.3

A run of 254 bits proves no low error rate, and ngspice's devices add no noise in a transient run. This datasheet therefore claims no error rate from the lane. Every BER figure here is a model estimate with the noise and jitter stated beside it.

Sampling window and jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model builds the received pulse from the block figures, a peak-distortion eye with the worst ISI and crosstalk of both aggressors at the trained threshold, and the pulse-link estimate BER = 1/2 erfc(tau/(4 sqrt(2) tau_j) sqrt(ln((S - C - N)/N))). Here S is the signal's distance from the threshold at each strobe offset, C the crosstalk, N the noise sigma, and tau twice the distance to the nearer edge of the noiseless eye. A strobe offset also needs S - C of at least 7.03 sigma. The window is the span of offsets that meet both at 1e-12.

tau_j is the quadrature sum of each stage's jitter. Each stage is held at its switching point for a .noise run, and its output noise over its output slope is its jitter. The strobe line and clock buffers are taken at the trained strobe code in the transistor lane table above.

.. list-table:: Jitter, eye and crosstalk behind the window (model bench)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typical
     - slow
     - fast
   * - Data transmitter jitter (ps)
     - 0.51
     - 0.84
     - 0.33
   * - Clock transmitter jitter (ps)
     - 0.12
     - 0.20
     - 0.08
   * - Clock receiver jitter (ps)
     - 1.17
     - 1.44
     - 0.88
   * - Strobe line jitter (ps)
     - 1.19
     - 2.08
     - 0.58
   * - Clock buffers jitter (ps)
     - 0.36
     - 0.57
     - 0.22
   * - Threshold code at which the model judges the eye and the window
     - 3 (21.64 mV, trained)
     - 3 (23.03 mV, trained)
     - 5 (34.38 mV, trained)
   * - Noiseless eye at that threshold (ps)
     - 381.7
     - 324.3
     - 361.7
   * - Worst crosstalk of both aggressors (mV)
     - 4.97
     - 4.43
     - 5.88
   * - Threshold step (codes 1 to 7) and trim step at the comparator input (mV)
     - 5.58, 5.39
     - 5.55, 4.52
     - 5.97, 6.35
   * - Strobe shift for vdd_rx 10 mV higher (ps)
     - -33.5
     - -52.6
     - -16.9
   * - Strobe movement for 2 mV of vdd_rx noise, taken off the window (ps)
     - 6.69
     - 10.52
     - 3.37

The stage jitter is from the schematic blocks and the noise sigma from the extracted front end. The steps are from the extracted front end and the supply shift from the schematic receive clock path.

The window takes the supply noise as a timing term. The clock path's shift for 2 mV of vdd_rx noise, peak to peak, is taken off the window, half at each edge, and the lane's row ``window_supply_noise`` holds its largest droop of vdd_rx at the front end within those 2 mV. The strobe trains on the earliest copy of the eye that the line reaches, because the line's own stages carry most of the clock path's jitter and supply sensitivity. ``make second-copy`` measures both on the copy one UI away. In the CI run of commit 87580aa, before the trim and deserialiser changes, they were 2.09 ps and -48.2 ps at typical (code 59) and 2.77 ps and -53.0 ps at slow (code 24), and fast has no copy within the line.

.. figure:: eye.png
   :width: 100%

   Comparator input folded on the serialiser's bit starts at each corner: the transistor lane (rx_frontend extracted, every other block schematic) above, the model on the same run's block figures and bit streams below, with the eye at the trained threshold shaded. Drawn by ``make plots`` from the CI run of commit 5bd5d4f.

.. figure:: bathtub.png
   :width: 100%

   The model's BER estimate against strobe offset at each corner, with the noise sigma and tau_j of the jitter table in its legend and the 1e-12 window marked. Drawn by ``make plots`` from the CI run of commit 5bd5d4f. It is a model estimate, and no error rate is claimed from the lane.

Block figures
~~~~~~~~~~~~~

These are the project's own rows on the block benches. Each bench keeps the two dies on their own packages and loads each block with its next stage.

.. list-table:: Block bench rows
   :header-rows: 1
   :widths: 34 14 10 10 10 12 10

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Source
     - Bench
   * - Narrowest serialiser output pulse, boundary bit (ps), and bit errors
     - at least 700, 0
     - 776.7, 0
     - 769.4, 0
     - 787.2, 0
     - schematic
     - serialiser_boundary
   * - Data on-time at width codes 0, 1, 2 and 3 (ps)
     - 330 to 420 at one code
     - 319.1, 403.8, 469.0, 555.1
     - 406.0, 513.9, 583.6, 701.6
     - 247.3, 311.2, 362.3, 427.1
     - schematic
     - pulse_ontime
   * - Forwarded clock's on-time (ps)
     -
     - 118.1
     - 139.1
     - 96.5
     - schematic
     - pulse_ontime
   * - ISI one UI after the lobe centre, against the lobe (%)
     - at most 10
     - 7.65
     - 6.42
     - 9.70
     - schematic transmitter, extracted front end
     - tx_pulse
   * - Wrong bits around isolated ones and zeros on even and odd UIs
     - 0
     - 0
     - 0
     - 0
     - schematic transmitter, extracted front end
     - frontend_pattern
   * - Missed clock edges for the corner's own, a slow and a fast clock transmitter
     - 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - schematic
     - clock_doublet
   * - Duty error of ck for the same three transmitters (ps)
     - at most 20
     - 2.5, 2.8, 2.7
     - 0.8, 5.7, 5.7
     - 2.1, 2.5, 2.5
     - schematic
     - clock_doublet
   * - Strobe steps that decrease, and codes with a bad pulse, over 64 codes
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic
     - strobe_delay
   * - Quarter-rate phase edge at the deserialiser's port from the nearest NRZ change (ps), and bit errors
     - at least 150, 0
     - 172.4, 0
     - 188.1, 0
     - 165.7, 0
     - schematic
     - rx_clocking
   * - Samplers' data setup and hold on their local phases, nrz 150 to 550 ps after a strobe edge (ps)
     - at least 225, at least 75
     - 256.3, 115.5
     - 252.1, 102.3
     - 256.3, 122.0
     - schematic
     - rx_clocking
   * - Even and odd strobe spacing against one UI (ps)
     - at most 20
     - 13.2
     - 11.8
     - 9.4
     - schematic
     - rx_clocking
   * - Forwarded clock path over 20 mismatch samples: latest ck edge after its main lobe (ps), stalled comparator clock periods, even/odd spacing error (ps)
     - at most 800, 0, at most 50
     - 262.6, 0, 58.5 (spacing missed)
     - 422.7, 0, 75.6 (spacing missed)
     - 194.8, 0, 30.9
     - schematic
     - clock_mismatch
   * - Largest move of a flip point from trim 0x00 to 0x10, without mismatch (mV)
     - at most 2
     - 0.32
     - 0.89
     - 1.24
     - extracted
     - sign_jump
   * - Trained trim codes over 20 samples, and codes at the end of the range
     - none at 15
     - -2 to +1, none
     - -2 to +2, none
     - -1 to +1, none
     - extracted
     - offset

The on-time row is met by width code 1, 0 and 2 at typical, slow and fast (403.8, 406.0 and 362.3 ps). The lane trains at width codes 2, 1 and 3, whose on-times lie outside 330 to 420 ps, because those codes give the widest window at the trained threshold.

Power
~~~~~

Power is each block's supply charge over the compared bits of the lane bench, at the trained codes. The data path holds the strobe line and clock buffers. The shared clock path (clock transmitter, clock coil termination and clock receiver) is reported apart and is not in the data-path energy. The decoupling draws only its gate leakage, which no figure below holds.

.. list-table:: Power by block, PRBS7 (lane bench, schematic blocks and extracted front end)
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Block
     - Path
     - typical (uW)
     - slow (uW)
     - fast (uW)
   * - serialiser
     - data
     - 104
     - 93
     - 116
   * - pulse_generator
     - data
     - 450
     - 380
     - 532
   * - hbridge, with the coil current
     - data
     - 3837
     - 2742
     - 4803
   * - termination (in rx_frontend)
     - data
     - 73
     - 59
     - 90
   * - four strongarm (in rx_frontend)
     - data
     - 732
     - 658
     - 857
   * - nrz_latch (in rx_frontend)
     - data
     - 32
     - 28
     - 36
   * - deserialiser
     - data
     - 88
     - 81
     - 96
   * - strobe_line
     - data
     - 231
     - 211
     - 187
   * - clock_buffers
     - data
     - 578
     - 513
     - 654
   * - Data path
     - data
     - 6124
     - 4764
     - 7369
   * - Data-path energy (pJ/bit)
     - data
     - 4.90
     - 3.81
     - 5.90
   * - clock_pulse_generator
     - shared clock
     - 1112
     - 949
     - 1292
   * - clock_hbridge
     - shared clock
     - 1943
     - 1483
     - 2313
   * - termination of the clock coil
     - shared clock
     - 73
     - 59
     - 90
   * - clock_receiver
     - shared clock
     - 1009
     - 777
     - 1319
   * - Shared clock path
     - shared clock
     - 4138
     - 3267
     - 5013

The bridge with its coil current takes 63% of the data path at typical, and it grows with the width code. The four StrongARMs take 0.59 pJ/bit at typical, because their trim segments and sign switches are charged at every decision.

Receive front end layout
~~~~~~~~~~~~~~~~~~~~~~~~

``rx_frontend`` is drawn in Magic Tcl from the kit's device generators and extracted for every bench that holds it. The figures below come from the signoff run of commit 5bd5d4f on the front end's own configuration.

In each StrongARM the trim's segment switches keep their contacts on the middle 30% of each strip and their via1 on the 40% that meets their own track, and each side rail (sidep, siden) crosses to the other half of the cell and runs beside that half's pair drain track. The sign switch ties one rail to the falling tail at every decision while the other floats, so the rails must couple equally to dp and dn. Row ``trim_sign_jump`` holds the move of each flip point from trim 0x00 to 0x10 within 2 mV at every corner (sign_jump bench, without mismatch). A tail track runs beside dn's track for 18 um and holds the flip point at code 0x00 near -2 mV, as it was before the rails were balanced. Without it the flip points sat 5 mV higher, calibration trained every trim to +1 or +2, and the model's window at typical fell to 0.06 UI (model bench run not kept), so the threshold training is known to depend on where the untrimmed flip point lies.

.. list-table:: rx_frontend layout (extracted)
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Area
     - 12535 um2 (134.5 by 93.2 um)
   * - Wiring capacitance
     - 1291 fF
   * - DRC in the kit's KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS against the block's schematic
     - 254 devices and 38 ports match
   * - Wrong bits around isolated ones and zeros (the configuration's own row)
     - 0 at typical, slow and fast

.. figure:: rx_frontend_layout.png
   :width: 100%

   The drawn receive front end, by ``make layout-plot`` from the GDS that ``make layout`` builds at commit 5bd5d4f.

Special cases
-------------

Two dies at different corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossed`` gives the window of a transmitting die at one corner with a receiving die at another, from the model bench's block figures at the two corners. The coil current comes from the transmitting die, everything else from the receiving die, and tau_j sums the transmitting die's transmit stages with the receiving die's clock path. The figures below are the model on the CI run of commit fc820b3 (``make crossed RUN=build/signoff/echocoil``).

.. list-table:: Crossed dies (model)
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - slow transmitter, fast receiver
     - fast transmitter, slow receiver
   * - Window at 1e-12
     - 0.369 UI (295 ps)
     - 0.204 UI (163 ps)
   * - Noiseless eye at the trained threshold
     - 322 ps at 33.2 mV (code 6)
     - 205 ps at 94.6 mV (code 17)
   * - Main lobe, crosstalk C
     - 62.9 mV, 6.51 mV
     - 178.5 mV, 13.40 mV
   * - Noise N and jitter tau_j assumed
     - 0.61 mV, 1.39 ps
     - 0.96 mV, 2.63 ps
   * - Window with 30 um misalignment
     - 0.393 UI
     - 0.207 UI

A fast transmitting die into a slow receiving die gives a tall, narrow lobe, and the threshold that the logic re-centres midway between the quiet band and the lobe sits where the lobe is only 205 ps wide. The pair misses 0.3 UI. A lower threshold would recover most of it (0.270 UI at 55.6 mV, computed with the receiving die's jitter for both dies), as would a weaker transmit code on a fast transmitting die. Neither is in the design, and neither was run on transistors.

Lateral misalignment
~~~~~~~~~~~~~~~~~~~~

``make misalignment`` scales the coupling of the coil pair with a lateral offset from the channel's Neumann sum and runs the model at each offset, with the threshold retrained, on the model bench's figures of the CI run of commit 5bd5d4f, with the trained trims in the comparators' offsets as the bench takes them. Noise and jitter stay those of the jitter table. The specification's stretch row asks for 0.2 UI at 30 um.

.. list-table:: Window against lateral misalignment (model)
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Offset
     - k
     - typical (peak, window)
     - slow
     - fast
   * - 0 um
     - 0.2200
     - 112.1 mV, 0.4308 UI
     - 74.9 mV, 0.3197 UI
     - 152.0 mV, 0.4113 UI
   * - 10 um
     - 0.2191
     - 111.6 mV, 0.4305 UI
     - 74.6 mV, 0.3192 UI
     - 151.4 mV, 0.4109 UI
   * - 20 um
     - 0.2165
     - 110.3 mV, 0.4295 UI
     - 73.7 mV, 0.3072 UI
     - 149.6 mV, 0.4096 UI
   * - 30 um
     - 0.2123
     - 108.2 mV, 0.4277 UI
     - 72.3 mV, 0.3072 UI
     - 146.7 mV, 0.4075 UI
   * - 40 um
     - 0.2066
     - 105.3 mV, 0.4253 UI
     - 70.3 mV, 0.3071 UI
     - 142.8 mV, 0.4166 UI
   * - 50 um
     - 0.1996
     - 101.7 mV, 0.4220 UI
     - 68.0 mV, 0.3070 UI
     - 137.9 mV, 0.4138 UI
   * - 60 um
     - 0.1915
     - 97.6 mV, 0.4180 UI
     - 65.2 mV, 0.3067 UI
     - 132.3 mV, 0.4102 UI

The window stays within 0.02 UI of the aligned one up to 60 um at every corner and meets the stretch row's 0.2 UI there. The threshold is retrained at each offset and steps by about 5.5 mV a code, so at slow the window drops by 0.012 UI where the retrained threshold moves down a code between 10 and 20 um, and at fast it rises where it moves.

.. figure:: misalignment.png
   :width: 100%

   Window against lateral misalignment at each corner (model), drawn by ``make misalignment`` from the CI run of commit 5bd5d4f.

Temperature and supply drift after training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make drift-run`` runs the model bench at typical process on both dies at -40 °C with 1.26 V supplies (cold_high) and at 125 °C with 1.14 V (hot_low), writes the logic's table at each, and then trains the logic on one table and moves the stand-in to the other during traffic, once with the drift monitor off (0x16 = 0) and once with it on. Words are counted over 4096 words after the move. The model figures come from the model bench runs of commit ece10ae and the logic runs from commit fc820b3, which changes only documents and the drift run's loop over both directions.

.. list-table:: Drift corners (model bench, schematic with the extracted front end)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - cold_high
     - hot_low
   * - Ring period, count over 256 cycles
     - 3767.7 ps, 434.9
     - 4831.9 ps, 339.1
   * - Trained strobe code, receive clock path there
     - 2, 1298.2 ps
     - 15, 2032.4 ps
   * - Window at 1e-12, noiseless eye
     - 0.288 UI, 253 ps
     - 0.245 UI, 233 ps
   * - Noise N and jitter tau_j assumed
     - 0.66 mV, 1.33 ps
     - 0.91 mV, 2.07 ps
   * - Main lobe, crosstalk C
     - 132.3 mV, 10.02 mV
     - 96.1 mV, 8.07 mV

.. list-table:: Trained at one end, carrying data at the other (RTL against the model's tables)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Move
     - Strobe drift against the eye
     - Ring count change
     - Monitor off
     - Monitor on
   * - cold_high to hot_low
     - 334.4 ps
     - -95.8
     - 4096 of 4096 words wrong, no retrain, strobe stays at 2
     - 0 words wrong after one retrain, strobe 2 to 15, slip 2 to 1
   * - hot_low to cold_high
     - 390.0 ps
     - +95.8
     - 4096 of 4096 words wrong, no retrain, strobe stays at 15
     - 0 words wrong after one retrain, strobe 15 to 35

A link trained at one end of the temperature and supply range loses every word at the other unless it retrains, and one retrain brings it back. At cold_high the first training ends at strobe code 2, 103 ps from the model's eye centre, on a copy of the eye that code 0 cuts, while the retrain from hot_low ends on the whole copy at code 35. At hot_low the window is 0.245 UI, below the 0.3 UI that the specification sets at its locked corners.

What is not met
---------------

The items below are open after the signoff run of commit 5bd5d4f. A binding row that stands open holds back a release.

.. list-table:: Open items
   :header-rows: 1
   :widths: 20 24 14 42

   * - Item
     - Best figure
     - Limit
     - Reason
   * - Even/odd strobe spacing under mismatch (row strobe_spacing_mismatch)
     - above 50 ps in 1, 5 and 0 of 20 samples at typical, slow and fast (worst 58.5 and 75.6 ps)
     - at most 50 ps
     - Each stage of the strobe line adds its own rise and fall delay under mismatch. From an ideal clock the line and clock buffers alone give up to 59.1 ps at slow at the trained code 23. In the samples that miss, ck's rise and fall lags from the clock receiver differ by at most 25 ps. Four times the line's device area halves the line's share for about 0.65 pJ/bit and is not merged ("Strobe line and clock buffers on mismatch").
   * - A circuit fault that moves a row of the model
     - the pulse generator's ramp resistor fault fails the on-time row
     - one fault
     - A fault on a model row reruns the model bench at every corner, about 28 CPU minutes, which the 200-minute CI budget does not hold beside this run's 243.8 minutes.
   * - Data-path energy (stretch)
     - 4.90 pJ/bit at typical
     - at most 4.0
     - The bridge and its coil current take most of it. A stretch row gates nothing.

The sampling window is met at every corner, at slow by 0.007 UI. The design changes behind it, and the five attempts before them, are in "Sampling window at the slow corner". At slow the strobe trains at code 23, on the eye's second copy along the line, where the line's own jitter (2.08 ps of tau_j) takes most of the margin ("Clock receiver on mismatch").

Verification
------------

The signoff run of commit 5bd5d4f in CI ended SIGNOFF OPEN on the lane's configuration, with 47 of 48 rows passed and the one miss in the open items, and SIGNOFF PASS on the front end's. The trim buses of two comparators crossed (the offset row), a sequencer time-out that never fires (one logic testbench failure), the pulse generator's rise ramp resistor at half its length (the on-time row) and a via left out of the first comparator's clock in the layout (LVS) were caught. 526 unit tests passed. The run took 44.0 minutes of wall time and 243.8 minutes of CPU time on 8 cores, over the 200 minutes that CI allows a machine with 2 cores. Nearly the same decks took 181.3 CPU minutes in the CI run of commit 3491c31 and 251.5 and 472.7 in those of commits 7764b2b and b891b54, with every process slower in the later runs, so the budget is met only on a machine in the first run's state. The CI run of commit 90d0287, which gives the misalignment sweep the trained trims and adds two tests, ended the same way with the same row figures and 528 unit tests, in 40.4 minutes and 220.3 CPU minutes (lanes 1.25 to 1.43 CPU s a bit, flow 1580 CPU s), still over the budget. The CI run of commit 2b9537f (the bathtub plot reads the trims through the sweep's reader, and documents) ended the same way with the same row figures and 528 unit tests, in 32.6 minutes and 179.8 CPU minutes, within the budget (lanes 1.01 to 1.16 CPU s a bit, flow 1323 CPU s). The release check was not run.
