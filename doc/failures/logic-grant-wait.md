# lane_logic: no flag when the training grant never comes

With train_grant held low from reset, the receiving die stayed in offset calibration with status 0x080 (training in progress, no stop) for the 16000 cycles the case allows (logic testbench, case grant_bringup). A margin scan requested with the grant held low gave no flag within 10192 cycles either (case grant_scan). The step timer stops while the sequencer waits for the grant and the preamble behind it, so no time-out could fire, and the margin scan had no limit at all.

A separate count now runs while a training step waits for the grant and the preamble. At 2048 cycles it stops the sequencer with the waiting step in status bits 3:1 and status bit 8 set. A margin scan counts every cycle, held or not, and at 8192 cycles it restores the trained codes and sets scan done with status bit 9. Bits 8 and 9 also read as bits 0 and 1 of register 0x14. The bring-up case is now flagged 2119 cycles after reset and trains after a restart with the grant back. The scan case is flagged 8194 cycles after the request with the trained codes restored and clean payload. A normal margin scan takes 4338 cycles.
