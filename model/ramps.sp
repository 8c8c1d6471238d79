tidslope model ramps: integrate, coarse and fine slopes of the integrator with the divider
.include spice/integrator.sp

* supply ramps up, the bias starts itself
vsup vsupply 0 pwl(0 0 5u {vdd})
rsup vsupply vdd 1
vrefsup vrefsup 0 pwl(0 0 5u {vdd})
iref vrefsup iref 1u
rirefpar vrefsup iref 100meg
xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

* input +x for the first Integrate, -x for the second, through 1 kOhm sources
.param x=0.5
vinp inps 0 pwl(0 0 5u {vdd/2+x/2} {tflip} {vdd/2+x/2} {tflip+100n} {vdd/2-x/2})
vinn inns 0 pwl(0 0 5u {vdd/2-x/2} {tflip} {vdd/2-x/2} {tflip+100n} {vdd/2+x/2})
rinp inps inp 1k
rinn inns inn 1k

xinres vdd 0 inp inn vcm sump sumn int intb inres
xcancel vdd 0 inp inn vcm sump sumn int intb nb1 cmcancel
xref vdd 0 iref sump sumn vcm rp rpb rn rnb rz rzb tp tpb tn tnb tz tzb refdiv
xint vdd 0 sump sumn outp outn vcm nb1 pb1 clr clrb azs azsb azg azgb ph1 ph1b ph2 ph2b integrator

* detector and its flip-flop input as the load
xzcd vdd 0 outp outn det nb2 zcd
xload dbuf det vdd 0 sg13g2_buf_1

* wire loads as at the top level
xwsump sump 0 cparasitic c=60f
xwsumn sumn 0 cparasitic c=60f
xwoutp outp 0 cparasitic c=40f
xwoutn outn 0 cparasitic c=40f
xwvcm vcm 0 cparasitic c=150f
xwdet det 0 cparasitic c=10f
xwnb1 nb1 0 cparasitic c=60f
xwpb1 pb1 0 cparasitic c=60f
xwnb2 nb2 0 cparasitic c=30f
xwpb2 pb2 0 cparasitic c=30f

* phases, as clock edges
* Clear and auto-zero, Integrate +x for 16 clocks and two clocks at rest, coarse n and
* coarse p, and eight clocks at rest near +0.24 V. A second clear, auto-zero and
* Integrate of -x follow, with eight clocks at rest near -0.24 V. A third clear and
* auto-zero start the fine ramps from zero: fine n to half a coarse clock below it,
* fine p through it, fine n back to it, so the fine slopes are read around zero.
* The integrate gain is read from the two Integrate steps, whose charge injection
* cancels, and the two rests give the droop that grows with v.
.param tper={1/fclk} te=2n h={vdd}
.param clr1=20 az1=40 int1=56 crn0=58 crn1=74 cp1=90 hold1=98 clr2=100 az2=104 int2=120
.param hold2=128 clr3=130 az3=134 fn1=150 fp1=182 tend=198
.param tstop={tend*tper}
.param tflip={(hold1+1)*tper}
vclr clr0 0 pwl(0 {h} {clr1*tper} {h} {clr1*tper+te} 0 {hold1*tper} 0 {hold1*tper+te} {h}
+ {clr2*tper} {h} {clr2*tper+te} 0 {hold2*tper} 0 {hold2*tper+te} {h} {clr3*tper} {h}
+ {clr3*tper+te} 0)
vclrb clrb0 0 pwl(0 0 {clr1*tper} 0 {clr1*tper+te} {h} {hold1*tper} {h} {hold1*tper+te} 0
+ {clr2*tper} 0 {clr2*tper+te} {h} {hold2*tper} {h} {hold2*tper+te} 0 {clr3*tper} 0
+ {clr3*tper+te} {h})
vazs azs0 0 pwl(0 {h} {az1*tper} {h} {az1*tper+te} 0 {hold1*tper} 0 {hold1*tper+te} {h}
+ {az2*tper} {h} {az2*tper+te} 0 {hold2*tper} 0 {hold2*tper+te} {h} {az3*tper} {h}
+ {az3*tper+te} 0)
vazsb azsb0 0 pwl(0 0 {az1*tper} 0 {az1*tper+te} {h} {hold1*tper} {h} {hold1*tper+te} 0
+ {az2*tper} 0 {az2*tper+te} {h} {hold2*tper} {h} {hold2*tper+te} 0 {az3*tper} 0
+ {az3*tper+te} {h})
vazg azg0 0 pwl(0 {h} {(az1-0.5)*tper} {h} {(az1-0.5)*tper+te} 0 {hold1*tper} 0
+ {hold1*tper+te} {h} {(az2-0.5)*tper} {h} {(az2-0.5)*tper+te} 0 {hold2*tper} 0
+ {hold2*tper+te} {h} {(az3-0.5)*tper} {h} {(az3-0.5)*tper+te} 0)
vazgb azgb0 0 pwl(0 0 {(az1-0.5)*tper} 0 {(az1-0.5)*tper+te} {h} {hold1*tper} {h}
+ {hold1*tper+te} 0 {(az2-0.5)*tper} 0 {(az2-0.5)*tper+te} {h} {hold2*tper} {h}
+ {hold2*tper+te} 0 {(az3-0.5)*tper} 0 {(az3-0.5)*tper+te} {h})
vint int0 0 pwl(0 0 {az1*tper} 0 {az1*tper+te} {h} {int1*tper} {h} {int1*tper+te} 0
+ {az2*tper} 0 {az2*tper+te} {h} {int2*tper} {h} {int2*tper+te} 0)
vintb intb0 0 pwl(0 {h} {az1*tper} {h} {az1*tper+te} 0 {int1*tper} 0 {int1*tper+te} {h}
+ {az2*tper} {h} {az2*tper+te} 0 {int2*tper} 0 {int2*tper+te} {h})
vrp rp0 0 pwl(0 0 {crn1*tper} 0 {crn1*tper+te} {h} {cp1*tper} {h} {cp1*tper+te} 0)
vrpb rpb0 0 pwl(0 {h} {crn1*tper} {h} {crn1*tper+te} 0 {cp1*tper} 0 {cp1*tper+te} {h})
vrn rn0 0 pwl(0 0 {crn0*tper} 0 {crn0*tper+te} {h} {crn1*tper} {h} {crn1*tper+te} 0)
vrnb rnb0 0 pwl(0 {h} {crn0*tper} {h} {crn0*tper+te} 0 {crn1*tper} 0 {crn1*tper+te} {h})
vrz rz0 0 pwl(0 {h} {crn0*tper} {h} {crn0*tper+te} 0 {cp1*tper} 0 {cp1*tper+te} {h})
vrzb rzb0 0 pwl(0 0 {crn0*tper} 0 {crn0*tper+te} {h} {cp1*tper} {h} {cp1*tper+te} 0)
vtp tp0 0 pwl(0 0 {crn1*tper} 0 {crn1*tper+te} {h} {cp1*tper} {h} {cp1*tper+te} 0
+ {fn1*tper} 0 {fn1*tper+te} {h} {fp1*tper} {h} {fp1*tper+te} 0)
vtpb tpb0 0 pwl(0 {h} {crn1*tper} {h} {crn1*tper+te} 0 {cp1*tper} 0 {cp1*tper+te} {h}
+ {fn1*tper} {h} {fn1*tper+te} 0 {fp1*tper} 0 {fp1*tper+te} {h})
vtn tn0 0 pwl(0 0 {crn0*tper} 0 {crn0*tper+te} {h} {crn1*tper} {h} {crn1*tper+te} 0
+ {az3*tper} 0 {az3*tper+te} {h} {fn1*tper} {h} {fn1*tper+te} 0 {fp1*tper} 0
+ {fp1*tper+te} {h} {tend*tper} {h} {tend*tper+te} 0)
vtnb tnb0 0 pwl(0 {h} {crn0*tper} {h} {crn0*tper+te} 0 {crn1*tper} 0 {crn1*tper+te} {h}
+ {az3*tper} {h} {az3*tper+te} 0 {fn1*tper} 0 {fn1*tper+te} {h} {fp1*tper} {h}
+ {fp1*tper+te} 0 {tend*tper} 0 {tend*tper+te} {h})
vtz tz0 0 pwl(0 {h} {crn0*tper} {h} {crn0*tper+te} 0 {cp1*tper} 0 {cp1*tper+te} {h}
+ {az3*tper} {h} {az3*tper+te} 0)
vtzb tzb0 0 pwl(0 0 {crn0*tper} 0 {crn0*tper+te} {h} {cp1*tper} {h} {cp1*tper+te} 0
+ {az3*tper} 0 {az3*tper+te} {h})

* CMFB phases: high halves of alternate clocks
vph1 ph10 0 pulse(0 {h} 0 {te} {te} {tper/2-te} {2*tper})
vph1b ph1b0 0 pulse({h} 0 0 {te} {te} {tper/2-te} {2*tper})
vph2 ph20 0 pulse(0 {h} {tper} {te} {te} {tper/2-te} {2*tper})
vph2b ph2b0 0 pulse({h} 0 {tper} {te} {te} {tper/2-te} {2*tper})

rclr clr0 clr 1k
rclrb clrb0 clrb 1k
razs azs0 azs 1k
razsb azsb0 azsb 1k
razg azg0 azg 1k
razgb azgb0 azgb 1k
rint int0 int 1k
rintb intb0 intb 1k
rrp rp0 rp 1k
rrpb rpb0 rpb 1k
rrn rn0 rn 1k
rrnb rnb0 rnb 1k
rrz rz0 rz 1k
rrzb rzb0 rzb 1k
rtp tp0 tp 1k
rtpb tpb0 tpb 1k
rtn tn0 tn 1k
rtnb tnb0 tnb 1k
rtz tz0 tz 1k
rtzb tzb0 tzb 1k
rph1 ph10 ph1 1k
rph1b ph1b0 ph1b 1k
rph2 ph20 ph2 1k
rph2b ph2b0 ph2b 1k

.tran 20n {tstop} uic
.save v(outp) v(outn)
.csparam period={tper}
.csparam input={x}
.csparam edge_az1={az1}
.csparam edge_int1={int1}
.csparam edge_crn0={crn0}
.csparam edge_crn1={crn1}
.csparam edge_cp1={cp1}
.csparam edge_hold1={hold1}
.csparam edge_az2={az2}
.csparam edge_int2={int2}
.csparam edge_hold2={hold2}
.csparam edge_az3={az3}
.csparam edge_fn1={fn1}
.csparam edge_fp1={fp1}
.csparam edge_tend={tend}

.control
set num_threads=1
run
echo "clock_period = $&period"
echo "input_volts = $&input"
echo "edges = $&edge_az1 $&edge_int1 $&edge_crn0 $&edge_crn1 $&edge_cp1 $&edge_hold1 $&edge_az2 $&edge_int2 $&edge_hold2 $&edge_az3 $&edge_fn1 $&edge_fp1 $&edge_tend"
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata ramps.dat vout
.endc
.end
