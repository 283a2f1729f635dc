# lane_logic: last scan cell counted after the scan

After the first margin scan the error register read 4 on a clean link (logic testbench, case margin_scan). The sequencer returned to the trained state in the cycle the strobe reached its trained code, while words sampled at the last cell (highest threshold, last column) were still in the deserialiser and the FIFO, and the error counter counted them. The scan now waits 16 cycles at the restored codes before it sets the scan-done flag.
