tidslope powerup: bias lines and vcm in the whole converter after a 10 us supply ramp
.include spice/integrator.sp
.include spice/tidslope.sp

.param tper={1/fclk}
.param tramp=10u
.param tstop={tramp+60u}

* supply and reference, one ramp
vsup vsupply 0 pwl(0 0 {tramp} {vdd})
rsup vsupply vdd 1
vrefsup vrefsup 0 pwl(0 0 {tramp} {vdd})
iref vrefsup iref 1u
rirefpar vrefsup iref 100meg

* inputs at mid-supply through 1 kOhm sources
vinp inps 0 pwl(0 0 {tramp} {vdd/2})
vinn inns 0 pwl(0 0 {tramp} {vdd/2})
rinp inps inp 1k
rinn inns inn 1k

* clock from the start, reset released at the end of the ramp, start never taken
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tper/2-2n} {tper})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {tramp} 0 {tramp+2n} {vdd})
rrst rsts rst_n 1k
vstart starts 0 0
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

* line readouts
* One copy of each line's diode reads the line's current. The n-channel drains go to the
* source side of the supply resistor, so the supply's dips at the clock edges don't reach
* the ammeters through the drain capacitance. Each reading then passes a 50 ns low-pass
* (1 V per uA), because the p-channel copies' sources move with vdd at every clock edge and
* carry a displacement current of about 1.4% for a fraction of a nanosecond.
vmn1 vsupply dn1 0
xcn1 dn1 xdut.nb1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmn2 vsupply dn2 0
xcn2 dn2 xdut.nb2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmp1 dp1 0 0
xcp1 dp1 xdut.pb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmp2 dp2 0 0
xcp2 dp2 xdut.pb2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
fln1 0 ln1 vmn1 1
rln1 ln1 0 1meg
cln1 ln1 0 50f
fln2 0 ln2 vmn2 1
rln2 ln2 0 1meg
cln2 ln2 0 50f
flp1 0 lp1 vmp1 1
rlp1 lp1 0 1meg
clp1 lp1 0 50f
flp2 0 lp2 vmp2 1
rlp2 lp2 0 1meg
clp2 lp2 0 50f

* Solver settings are set by benches/tran_retry.py, which runs this deck.
.options klu
.tran 20n {tstop} uic
.save v(vsupply) v(xdut.vcm) v(ln1) v(ln2) v(lp1) v(lp2)

.control
set num_threads=1
run
rusage totiter tranpoints accept rejected loadtime trantime

* settling
let tramp = 10u
let window = 60u
let inb1 = v(ln1)
let inb2 = v(ln2)
let ipb1 = v(lp1)
let ipb2 = v(lp2)
let vcmv = v(xdut.vcm)
set settle_signals = ( inb1 inb2 ipb1 ipb2 vcmv )
let nominal = vector(5)
let nominal[0] = 1
let nominal[1] = 1
let nominal[2] = 1
let nominal[3] = 1
let nominal[4] = v(vsupply)[length(time) - 1]/2
.include benches/measure/settle.inc
echo "settle_us = $&settle_us"
.endc
.end
