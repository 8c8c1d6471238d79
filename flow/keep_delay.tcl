# The steering clock's delay line is a chain of buffers, which the flow would otherwise remove.
set_dont_touch [get_cells delay_line*]
