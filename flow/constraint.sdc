current_design darsa_bist

# CLOCK
create_clock -name CLK -period 20.0 [get_ports CLK]
set_input_transition 0.15 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_input_transition 0.3 [get_ports {BIST_START Q[*]}]
set_load 0.01 [get_ports {BIST_DONE BIST_FAIL BIST_FADDR[*] TCEN TWEN TA[*]}]
# TSEL selects the test path in all 23 input registers, and TD reaches all 16 data inputs
set_load 0.1 [get_ports TSEL]
set_load 0.06 [get_ports TD]

# CORE TEST PORT
# The core registers its inputs at the rising edge with 2 ns of setup and 0.1 ns of hold.
set test_port [get_ports {TSEL TCEN TWEN TA[*] TD}]
set_output_delay -clock CLK -max 2.0 $test_port
set_output_delay -clock CLK -min -0.1 $test_port

# READ DATA
set_input_delay -clock CLK -max 4.0 [get_ports {Q[*]}]
set_input_delay -clock CLK -min 1.0 [get_ports {Q[*]}]

# RESULTS
set_output_delay -clock CLK -max 10.0 [get_ports {BIST_DONE BIST_FAIL BIST_FADDR[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {BIST_DONE BIST_FAIL BIST_FADDR[*]}]

# START
# BIST_START clears every flop asynchronously. Only the first stage of the synchroniser takes
# its release as data, and every other flop holds its cleared value until the second stage
# rises, so no path from the port needs a bound.
set_input_delay -clock CLK 0.0 [get_ports BIST_START]
set_false_path -from [get_ports BIST_START]
