# Flow: max delay from rst_n and train_grant bound nothing

`set_max_delay -from [get_ports {rst_n train_grant}]` alone left `grant_synchronizer.first/D` as an unconstrained endpoint in `check_setup`, because an input port with no input delay has no arrival for the timer to start from. A zero input delay on clk_word now starts both paths, and the max delay of one clk_word period with no hold check then applies.
