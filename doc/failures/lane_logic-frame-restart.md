# lane_logic: alignment word inside the counted words of a margin scan

The first margin scan against the typical synthetic table (logic testbench, case margin_scan) reported class 2 at five cells inside a clean eye. The transmitting die restarted its 128-word frame count whenever train_grant fell, so when the scan asked for the pattern again the alignment word arrived at a frame position that the receiving die still counted from its word alignment. The frame count now runs whether or not the grant is high, and only the choice between pattern and payload follows the grant, so the receiver's frame count stays valid until the transmitting die is reset (which the receiver sees as a lost clock and answers with a full training).
