known-answer test of delay.inc: a ramp through zero and an output edge 50 ns later
* vdiff rises through zero at 1 us and falls through zero at 3 us; the output
* crosses 0.6 V upward at 1.05 us and downward at 3.2 us.
vd vd 0 pwl(0 -0.1 2u 0.1 4u -0.1)
vo vo 0 pwl(0 0 1.04u 0 1.06u 1.2 3.19u 1.2 3.21u 0)
.tran 1n 5u 0 1n

.control
run
let vdiff = v(vd)
let vout = v(vo)
let vh = 0.6
let tmiss = 10u
set edge_in = rise
set edge_out = rise
let td = 0.5u
.include benches/measure/delay.inc
echo "rise_ns = $&delay_ns"
set edge_in = fall
set edge_out = fall
let td = 2.5u
.include benches/measure/delay.inc
echo "fall_ns = $&delay_ns"
set edge_in = rise
set edge_out = rise
let td = 3.5u
.include benches/measure/delay.inc
echo "missing_ns = $&delay_ns"
.endc
.end
