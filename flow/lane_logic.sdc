# Lane logic clocks and ports

# Clock periods
set word_period 6.4
set nibble_period 3.2
# Shortest strobe_ring period at the fast corner; change it here when the transistor block moves it.
set ring_period 2.5

# Clocks
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_nibble_tx -period $nibble_period [get_ports clk_nibble_tx]
create_clock -name clk_nibble_rx -period $nibble_period [get_ports clk_nibble_rx]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays
# Each port leaves 30% of its clock's period to the user's side for setup, and 10% (inputs) or none (outputs)
# for hold, because the user's registers sit on the same clock with a tree of about this block's latency. The
# register read (reg_addr to reg_rdata) is combinational, so it keeps the remaining 40% of clk_word.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write tx_word[*]}]
set register_outputs [get_ports {reg_rdata[*] rx_word[*] rx_valid tx_code[*] tx_width[*] trim0[*] trim1[*] trim2[*] \
  trim3[*] thr[*] strobe[*] strobe_on[*] cal_sel[*] train_request ring_enable status[*] clock_enable}]
set_input_delay -clock clk_word -max [expr {0.3 * $word_period}] $register_inputs
set_input_delay -clock clk_word -min [expr {0.1 * $word_period}] $register_inputs
set_output_delay -clock clk_word -max [expr {0.3 * $word_period}] $register_outputs
set_output_delay -clock clk_word -min 0 $register_outputs
set_input_delay -clock clk_nibble_rx -max [expr {0.3 * $nibble_period}] [get_ports {rx_nibble[*]}]
set_input_delay -clock clk_nibble_rx -min [expr {0.1 * $nibble_period}] [get_ports {rx_nibble[*]}]
set_output_delay -clock clk_nibble_tx -max [expr {0.3 * $nibble_period}] [get_ports {tx_nibble[*]}]
set_output_delay -clock clk_nibble_tx -min 0 [get_ports {tx_nibble[*]}]
