# Spikel control logic constraints

# Clocks
create_clock -name ref -period 20 [get_ports ref_clk]
create_clock -name pclk -period 10 [get_ports pclk]
create_clock -name fb -period 10 [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]

# Derate cells and nets by 5% both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# APB side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max 3 $apb_inputs
set_input_delay -clock pclk -min 1 $apb_inputs
set_output_delay -clock pclk -max 3 $apb_outputs
set_output_delay -clock pclk -min 0 $apb_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $apb_inputs
set_load 0.01 $apb_outputs

# Comparators, latched on the falling edge of ref
set comparators [get_ports {above below}]
set_input_delay -clock ref -clock_fall -max 3 $comparators
set_input_delay -clock ref -clock_fall -min 0.5 $comparators
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $comparators

# Analog controls, each straight from a ref flip-flop
set controls [get_ports {m[*] cp_code[*] band_t[*] band_fast cal pd}]
set_output_delay -clock ref -max 2 $controls
set_output_delay -clock ref -min 0 $controls
set_load 0.02 $controls

# Reset
# rst_n reaches only the clear pins of the three reset synchronisers, and its release is retimed there
set_false_path -from [get_ports rst_n]

# Bound a crossing's data delay at its first flip-flop, and leave hold to the synchroniser. A pattern
# that matches no pin stops the flow, because an empty -to list would leave the crossing untimed.
proc crossing {from delay pattern} {
  set pins [get_pins $pattern]
  if {[llength $pins] == 0} {
    error "crossing: no pins match $pattern"
  }
  set_max_delay $delay -ignore_clock_latency -from [get_clocks $from] -to $pins
  set_false_path -hold -from [get_clocks $from] -to $pins
}

# Settings word, pclk to ref
# request toggle: settles in a two-stage synchroniser, so a pclk period of wire is plenty
crossing pclk 10 {u_config_sync.u_request_sync.stage*/D}
# held word: loaded two ref periods (40 ns) or more after it was held
crossing pclk 10 {u_config_sync.target_word*/D}
# status acknowledge toggle: into a two-stage synchroniser
crossing pclk 10 {u_status_sync.u_acknowledge_sync.stage*/D}

# Status word, ref to pclk
# request toggle: into a two-stage synchroniser
crossing ref 10 {u_status_sync.u_request_sync.stage*/D}
# held word: loaded two pclk periods (20 ns) or more after it was held
crossing ref 10 {u_status_sync.target_word*/D}
# settings acknowledge toggle: into a two-stage synchroniser
crossing ref 10 {u_config_sync.u_acknowledge_sync.stage*/D}

# Feedback count, fb to ref
# Gray code: one bit changes per fb edge, so the bits must arrive within one fb period of each other
crossing fb 10 {u_fb_sense.u_gray_sync.stage*/D}
