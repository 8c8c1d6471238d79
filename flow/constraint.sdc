# tidslope_ctrl at its 2 MHz conversion clock
current_design tidslope_ctrl

set clk_period 500.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The top level ties clk_line to clk and clk_steer to clk_late, the end of the block's own
# delay line. The steering flip-flops load on clk_steer what the rising edge of clk has just
# settled, so the paths from clk into them have the line's shortest delay and no more. The
# line's bounds are checked below; 14 ns is what the detector's fine delay budget leaves.
set steer_delay 4.0
set steer_delay_max 14.0
create_clock -name clk_steer -period $clk_period \
    -waveform [list $steer_delay [expr {$steer_delay + $clk_period / 2}]] [get_ports clk_steer]
set_clock_uncertainty -setup 0.2 [get_clocks clk_steer]
set_clock_uncertainty -hold 0.05 [get_clocks clk_steer]

# rst_n may be released anywhere in the clk cycle, so its recovery into the steering
# flip-flops is judged at the clk_steer edge after that cycle. Their D inputs hold the reset
# values through the clear and idle clocks that follow a reset, so an edge that lands on the
# release can't change them.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks clk_steer]
set_multicycle_path -hold 1 -from [get_ports rst_n] -to [get_clocks clk_steer]

set_min_delay $steer_delay -from [get_ports clk_line] -to [get_ports clk_late]
set_max_delay $steer_delay_max -from [get_ports clk_line] -to [get_ports clk_late]
set_load 0.01 [get_ports clk_late]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host and analog budgets, a fifth of the period late and nothing early. start and rst_n come
# from host logic on the same clock, and the host samples code, done and ovr on its next rising
# edge. zcd is the detector's output and flips at any time, and reaches zff alone. The switch
# controls go to the analog part, which we give the same budget.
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
