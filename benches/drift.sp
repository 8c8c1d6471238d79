tidslope drift: a conversion from drifted auto-zero gates and CMFB node, then a settled one
.include spice/integrator.sp
.include spice/tidslope.sp

* one input, converted twice back to back
.param x=0.5
.param tper={1/fclk}
.param trst={4*tper}
.param tstart={(floor(trst/tper)+40)*tper}
* The run stops in the second conversion's done clock; tstop only bounds a run whose
* converter never finishes.
.param tstop={tstart+210*tper}
.param vcmin={vdd/2}

* supply already up, so the drifted nodes below are the only disturbance
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrefsup vrefsup 0 {vdd}
iref vrefsup iref 1u
rirefpar vrefsup iref 100meg

* differential input through 1 kOhm sources
vinp inps 0 {vcmin+x/2}
vinn inns 0 {vcmin-x/2}
rinp inps inp 1k
rinn inns inn 1k

* clock, reset and start
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tper/2-2n} {tper})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 {tstart-0.25*tper} 0 {tstart-0.25*tper+2n} {vdd})
rstart starts start 1k

* done pulses counted as one volt each on 1 pF, to stop the run in the second one
gcount 0 donecount done 0 {1p*fclk/vdd}
ccount donecount 0 1p
rcount donecount 0 1e12

* constants for the control block
vperiod period_ref 0 {tper}
vhalf half_ref 0 {vdd/2}

xdut vdd 0 inp inn iref clk rst_n start done ovr
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 tidslope

* each output loaded like a flip-flop input of the host
cdone done 0 5f
covr ovr 0 5f
ccode10 code10 0 5f
ccode9 code9 0 5f
ccode8 code8 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

* bench readout of the two's-complement code
bcode codev 0 v=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)
+ +64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)-1024*v(code10))/{vdd}

* drift after a long idle
* The operating point is solved with the auto-zero gates 0.3 V apart from their
* settled level, each its own way, and the CMFB control node at the supply; the
* transient then starts from there.
.ic v(xdut.xint.gp)={0.38*vdd+0.3} v(xdut.xint.gn)={0.38*vdd-0.3} v(xdut.xint.cmc)={vdd}

* Solver settings are set by benches/tran_retry.py, which runs this deck.
* KLU solves the extracted netlist a few percent faster, with the same figures
.options klu
.tran 20n {tstop}
.save v(period_ref) v(half_ref) v(done) v(donecount) v(codev) v(ovr) v(xdut.xint.gp) v(xdut.xint.gn) v(xdut.xint.cmc)

.control
set num_threads=1
stop when v(donecount) > 1.5
run
let vhalf = v(half_ref)[0]
let tquarter = 0.25*v(period_ref)[0]
meas tran gp_start find v(xdut.xint.gp) at=0
meas tran cmc_start find v(xdut.xint.cmc) at=0
let code_drifted = -10000
let code_settled = 0
meas tran t_done1 when v(done)=$&vhalf rise=1
meas tran t_done2 when v(done)=$&vhalf rise=2
let tread1 = t_done1 + tquarter
let tread2 = t_done2 + tquarter
meas tran code_drifted find v(codev) at=$&tread1
meas tran code_settled find v(codev) at=$&tread2
.include benches/measure/code_diff.inc
echo "code_diff_lsb = $&code_diff_lsb"
.endc
.end
