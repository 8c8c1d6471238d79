tidslope ratio: coarse and fine ramp slopes of the converter in both polarities
.include spice/integrator.sp
.include spice/tidslope.sp

* one conversion of +x then one of -x; x keeps the fine ramp long at every corner
.param x=0.45
.param tper={1/fclk}
.param trst={4*tper}
* reset, the state machine's 16 clear and 17 idle clocks, and a margin of two
.param tstart={(floor(trst/tper)+36)*tper}
.param tchange={tstart+40*tper}
* The run stops in the second conversion's done clock. tstop only bounds a run whose
* converter never finishes: two conversions of 104 clocks and a margin.
.param tstop={tstart+215*tper}
.param vcmin={vdd/2}

* Supply already up, with every node starting from zero. The bias starts itself within
* the reset and idle clocks; the startup bench judges the start-up from a supply ramp.
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrefsup vrefsup 0 {vdd}
iref vrefsup iref 1u
rirefpar vrefsup iref 100meg

vinp inps 0 pwl(0 {vcmin+x/2} {tchange} {vcmin+x/2} {tchange+100n} {vcmin-x/2})
vinn inns 0 pwl(0 {vcmin-x/2} {tchange} {vcmin-x/2} {tchange+100n} {vcmin+x/2})
rinp inps inp 1k
rinn inns inn 1k

vclk clks 0 pulse(0 {vdd} 0 2n 2n {tper/2-2n} {tper})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 {tstart-0.25*tper} 0 {tstart-0.25*tper+2n} {vdd})

* done pulses counted as one volt each on 1 pF, to stop the run in the second one
gcount 0 donecount done 0 {1p*fclk/vdd}
ccount donecount 0 1p
rcount donecount 0 1e12

* constants for the control block
vperiod period_ref 0 {tper}
vbegin begin_ref 0 {tstart}
vhalf half_ref 0 {vdd/2}
rstart starts start 1k

xdut vdd 0 inp inn iref clk rst_n start done ovr
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 tidslope
cdone done 0 5f
covr ovr 0 5f

* Solver settings are set by benches/tran_retry.py, which runs this deck.
* KLU solves the extracted netlist a few percent faster, with the same figures
.options klu
.tran 20n {tstop} uic
.save v(period_ref) v(begin_ref) v(half_ref) v(done) v(donecount) v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn)
+ v(xdut.rp) v(xdut.rn) v(xdut.tp) v(xdut.tn) v(xdut.int)

.control
set num_threads=1
stop when v(donecount) > 1.5
run
rusage totiter tranpoints accept rejected loadtime trantime
let vhalf = v(half_ref)[0]
let period = v(period_ref)[0]
let tbegin = v(begin_ref)[0]
let tguard = tbegin + 40*period
meas tran int_at_change find v(xdut.int) at=$&tguard
echo "guard_level = $&vhalf"
echo "clock_period = $&period"
let vout = v(xdut.outp) - v(xdut.outn)
let vsum = v(xdut.sump) - v(xdut.sumn)

* ramp windows: conversion 1 has coarse "n" and fine "p", conversion 2 the reverse
meas tran c1_on when v(xdut.rn)=$&vhalf rise=1
meas tran c1_off when v(xdut.rn)=$&vhalf fall=1
meas tran f1_off when v(xdut.tp)=$&vhalf fall=1 td=$&c1_off
meas tran c2_on when v(xdut.rp)=$&vhalf rise=1
meas tran c2_off when v(xdut.rp)=$&vhalf fall=1
meas tran f2_off when v(xdut.tn)=$&vhalf fall=1 td=$&c2_off

* samples a whole number of CMFB cycles apart, a quarter clock before an edge
let edge = floor(c1_on/period)
let clocks = floor(c1_off/period) - edge
let half = floor((clocks - 2)/2)
let ta = (edge + 1.75)*period
let tb = ta + 2*half*period
meas tran c1_va find vout at=$&ta
meas tran c1_vb find vout at=$&tb
echo "c1_ta = $&ta"
echo "c1_tb = $&tb"
let edge = floor(c1_off/period)
let clocks = floor(f1_off/period) - edge
let half = floor((clocks - 2)/2)
let ta = (edge + 1.75)*period
let tb = ta + 2*half*period
meas tran f1_va find vout at=$&ta
meas tran f1_vb find vout at=$&tb
meas tran f1_sum avg vsum from=$&ta to=$&tb
echo "f1_ta = $&ta"
echo "f1_tb = $&tb"
let edge = floor(c2_on/period)
let clocks = floor(c2_off/period) - edge
let half = floor((clocks - 2)/2)
let ta = (edge + 1.75)*period
let tb = ta + 2*half*period
meas tran c2_va find vout at=$&ta
meas tran c2_vb find vout at=$&tb
echo "c2_ta = $&ta"
echo "c2_tb = $&tb"
let edge = floor(c2_off/period)
let clocks = floor(f2_off/period) - edge
let half = floor((clocks - 2)/2)
let ta = (edge + 1.75)*period
let tb = ta + 2*half*period
meas tran f2_va find vout at=$&ta
meas tran f2_vb find vout at=$&tb
meas tran f2_sum avg vsum from=$&ta to=$&tb
echo "f2_ta = $&ta"
echo "f2_tb = $&tb"
.endc
.end
