# rx_logic timing constraints (ps, fF)
current_design rx_logic

# Clocks
create_clock -name clk2g -period 500 [get_ports clk2g]
create_clock -name clk_ref -period 1000 [get_ports clk_ref]

# Divide-by-two toggle of each phase after clk_buf (2 GHz). Each clocks one flop
# that clk_ref reads through a synchroniser and clears.
create_clock -name phase_toggle0 -period 500 [get_ports {phase_toggle[0]}]
create_clock -name phase_toggle1 -period 500 [get_ports {phase_toggle[1]}]
create_clock -name phase_toggle2 -period 500 [get_ports {phase_toggle[2]}]
create_clock -name phase_toggle3 -period 500 [get_ports {phase_toggle[3]}]
set toggle_clocks [get_clocks {phase_toggle0 phase_toggle1 phase_toggle2 phase_toggle3}]

# clk_word is clk2g divided by four, from the inverting output of the
# deserialiser's divider flop
create_generated_clock -name clk_word -source [get_ports clk2g] -divide_by 4 \
    [get_pins {deser.divided_n$_DFF_PN1_/QN}]

# On-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# dout leaves the demux after the falling edge of clk2g, with at least 100 ps of
# setup and of hold at the capture flops
set_input_delay -clock clk2g -max 400 [get_ports {dout[*]}]
set_input_delay -clock clk2g -min 100 [get_ports {dout[*]}]

# Register port, a fifth of clk_ref outside
set_input_delay -clock clk_ref -max 200 [get_ports {reg_addr[*] reg_byte[*] reg_wdata[*] reg_write reg_read}]
set_input_delay -clock clk_ref -min 0 [get_ports {reg_addr[*] reg_byte[*] reg_wdata[*] reg_write reg_read}]
set_output_delay -clock clk_ref -max 200 [get_ports {reg_rdata[*] reg_ready clock_lost}]
set_output_delay -clock clk_ref -min 0 [get_ports {reg_rdata[*] reg_ready clock_lost}]

# Word and status, a fifth of clk_word outside
set word_outputs [get_ports {word[*] done timeout locked step[*] word_errors[*]}]
set_output_delay -clock clk_word -max 400 $word_outputs
set_output_delay -clock clk_word -min 0 $word_outputs

# The codes settle in the trim DACs and the CTLE, which are sampled many word
# clocks after a change, so they get half a word clock outside
set code_outputs [get_ports {cal ctle_code[*] trim[*] trim_n[*]}]
set_output_delay -clock clk_word -max 1000 $code_outputs
set_output_delay -clock clk_word -min 0 $code_outputs

# The interpolators apply the setting as it arrives rather than sampling it, and
# the logic's own clocks move with it. Each bit is timed from its clk_word flop
# like the status outputs, so that the bits of one step land close together.
set_output_delay -clock clk_word -max 400 [get_ports {pi_setting[*]}]
set_output_delay -clock clk_word -min 0 [get_ports {pi_setting[*]}]

# The deserialiser loads its word two clk2g cycles before clk_word rises and
# holds it for four, and these registers are the only path from clk2g to
# clk_word. Setup is taken from the loading edge, and hold against the next load.
set_multicycle_path 2 -setup -start -from [get_clocks clk2g] -to [get_clocks clk_word]
set_multicycle_path 3 -hold -start -from [get_clocks clk2g] -to [get_clocks clk_word]

# rst_n asserts at once and is released in each domain by its own two-flop
# synchroniser, so its path into those flops is not timed
set_false_path -from [get_ports rst_n]

# Handshake crossings between clk_ref and the word side. Every field is held
# still from its request toggle until the acknowledge has crossed back through
# two flops, so the fields only need to arrive within one clk_ref period of the
# toggle. The hold check of an asynchronous crossing has no meaning.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks {clk2g clk_word}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks {clk2g clk_word}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks {clk2g clk_word}]
set_false_path -hold -from [get_clocks {clk2g clk_word}] -to [get_clocks clk_ref]

# Toggle catches. A catch is cleared from clk_ref and read back through two flops,
# so it only needs to settle within a clk_ref period.
set_max_delay 1000 -ignore_clock_latency -from $toggle_clocks -to [get_clocks clk_ref]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_ref] -to $toggle_clocks
set_false_path -hold -from $toggle_clocks -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to $toggle_clocks
