tidslope convert: back-to-back conversions of 0, -0.5 and +0.5 V on transistors
.include spice/integrator.sp
.include spice/tidslope.sp

* inputs of the three conversions, common-mode offset from vcm
.param x1=0 x2=-0.5 x3=0.5 cm_offset=0
.param tper={1/fclk}
.param trst=12u
.param tstart={(floor(trst/tper)+40)*tper}
.param tchange2={tstart+40*tper} tchange3={tstart+112*tper}
.param tstop={tstart+285*tper}
.param vcmin={vdd/2+cm_offset}

* supply and reference
* supply ramps up in 10 us, the bias starts itself
vsup vsupply 0 pwl(0 0 10u {vdd})
rsup vsupply vdd 1
vrefsup vrefsup 0 pwl(0 0 10u {vdd})
iref vrefsup iref 1u
rirefpar vrefsup iref 100meg

* differential input through 1 kOhm sources, switched only outside Integrate
vinp inps 0 pwl(0 0 10u {vcmin+x1/2} {tchange2} {vcmin+x1/2} {tchange2+100n} {vcmin+x2/2}
+ {tchange3} {vcmin+x2/2} {tchange3+100n} {vcmin+x3/2})
vinn inns 0 pwl(0 0 10u {vcmin-x1/2} {tchange2} {vcmin-x1/2} {tchange2+100n} {vcmin-x2/2}
+ {tchange3} {vcmin-x2/2} {tchange3+100n} {vcmin-x3/2})
rinp inps inp 1k
rinn inns inn 1k

* clock, reset and start
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tper/2-2n} {tper})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 {tstart-0.25*tper} 0 {tstart-0.25*tper+2n} {vdd})

* constants for the control block
vperiod period_ref 0 {tper}
vbegin begin_ref 0 {tstart}
vhalf half_ref 0 {vdd/2}
vx1 x1_ref 0 {x1}
vx2 x2_ref 0 {x2}
vx3 x3_ref 0 {x3}
rstart starts start 1k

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

* Solver settings are set by benches/tran_retry.py, which runs this deck.
.tran 20n {tstop} uic
.save v(period_ref) v(begin_ref) v(half_ref) v(x1_ref) v(x2_ref) v(x3_ref) v(done) v(codev) v(ovr) v(xdut.int) i(vsup)

.control
set num_threads=1
run
let vhalf = v(half_ref)[0]
let tbegin = v(begin_ref)[0]
meas tran t_done1 when v(done)=$&vhalf rise=1
meas tran t_done2 when v(done)=$&vhalf rise=2
meas tran t_done3 when v(done)=$&vhalf rise=3
let tread1 = t_done1 + 0.25*v(period_ref)[0]
let tread2 = t_done2 + 0.25*v(period_ref)[0]
let tread3 = t_done3 + 0.25*v(period_ref)[0]
meas tran code_0 find v(codev) at=$&tread1
meas tran code_m find v(codev) at=$&tread2
meas tran code_p find v(codev) at=$&tread3
meas tran ovr1 find v(ovr) at=$&tread1
meas tran ovr2 find v(ovr) at=$&tread2
meas tran ovr3 find v(ovr) at=$&tread3
let tguard2 = tbegin + 40*v(period_ref)[0]
let tguard3 = tbegin + 112*v(period_ref)[0]
meas tran int_at_change2 find v(xdut.int) at=$&tguard2
meas tran int_at_change3 find v(xdut.int) at=$&tguard3
meas tran isupply avg i(vsup) from=$&tbegin to=$&t_done3
let idd = abs(isupply)*1e6
echo "idd_ua = $&idd"
let clock_period = v(period_ref)[0]
echo "clock_period = $&clock_period"
echo "start_time = $&tbegin"
echo "guard_level = $&vhalf"
let input_0 = v(x1_ref)[0]
let input_m = v(x2_ref)[0]
let input_p = v(x3_ref)[0]
echo "input_0 = $&input_0"
echo "input_m = $&input_m"
echo "input_p = $&input_p"
.endc
.end
