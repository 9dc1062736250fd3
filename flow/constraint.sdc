# ---------------------------------------------------------------------------
# constraint.sdc    timing constraints of the calibration logic
# ---------------------------------------------------------------------------
current_design calibration

set clk_period 50.0

# ---------------------------------------------------------------------------
# clocks
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Comparator clock taken at the AND gate that gates clk. The generated clock
# is combinational so that its latency follows the gate, never the enable
# register behind the gate's other input.
set gate_output [get_pins -of_objects [get_nets comparator_clock] -filter "direction == output"]
create_generated_clock -name comparator_clock -combinational \
    -source [get_ports clk] -master_clock clk $gate_output

# gate inputs
foreach pin [get_pins -of_objects [get_cells -of_objects $gate_output] -filter "direction == input"] {
    if {[get_full_name [get_nets -of_objects $pin]] == "clk"} {
        set gate_clock $pin
    } else {
        set gate_enable $pin
    }
}

# The gate drives a port and no register, so no gating check is inferred.
# These data checks hold the enable still while clk is high. Its launch on
# the falling edge is checked against the next rising edge and, for hold,
# against the same falling edge.
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0.0
set_multicycle_path  1 -setup -to $gate_enable
set_multicycle_path -1 -hold  -to $gate_enable

# ---------------------------------------------------------------------------
# derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
set data_inputs  [get_ports {gain[*]}]
set data_outputs [get_ports {short segment[*] trim[*] done}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# gain pins
set_input_delay -clock clk -max 10.0 $data_inputs
set_input_delay -clock clk -min 0.0  $data_inputs

# The comparator decides while clk is high and its latch holds the decision
# through the falling edge, where every bit is taken.
set_input_delay -clock comparator_clock -max 10.0 [get_ports decision]
set_input_delay -clock comparator_clock -min 0.5  [get_ports decision]

# Trim, short, segments and done feed analog switches and the trim DAC, which
# must settle before the next rising edge strobes the comparator.
set_output_delay -clock clk -max 10.0 $data_outputs
set_output_delay -clock clk -min 0.0  $data_outputs

# enable resets the logic asynchronously and its release is taken by the
# two-stage synchroniser. Its paths to the registers keep no hold check and a
# bound of 10 ns, well inside the period before the second stage rises.
set_input_delay -clock clk 0.0 [get_ports enable]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports enable] -to [all_registers]
set_false_path -hold -from [get_ports enable] -to [all_registers]
