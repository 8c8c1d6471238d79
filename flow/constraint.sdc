# tidslope_ctrl at its 2 MHz conversion clock
current_design tidslope_ctrl

set clk_period 500.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host and analog budgets, a fifth of the period late and nothing early. start and rst_n come
# from host logic on the same clock, and the host samples code, done and ovr on its next rising
# edge. zcd is the detector's output and flips at any time. It reaches zff and, through the
# ramp decode, the six steering flip-flops, so the delay bounds the paths into all of them.
# The switch controls go to the analog part, which we give the same budget.
set data_inputs [list [get_ports start] [get_ports zcd] [get_ports rst_n]]
set_input_delay -clock clk -max [expr {$clk_period * $io_fraction}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

set data_outputs [list [get_ports {code[*]}] [get_ports done] [get_ports ovr] \
    [get_ports clr] [get_ports azs] [get_ports azg] [get_ports integ] \
    [get_ports rp] [get_ports rn] [get_ports rz] [get_ports tp] [get_ports tn] [get_ports tz]]
set_output_delay -clock clk -max [expr {$clk_period * $io_fraction}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# ph1 and ph2 are clk gated by the falling-edge toggle, so they are clock pulses rather than
# data. Nothing samples them and they get no output delay. Their gates exist only after
# synthesis, so their hold checks are in phase_gates.tcl, which the flow sources before the
# clock tree and the timing script sources again.

# The falling-edge flip-flops (toggle, az_early_open) make half-period paths to and from the
# rising-edge state. They are timed as they stand, with no exception.
