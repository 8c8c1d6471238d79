* startup: bias start-up and settling after a 10 us supply ramp

* supply
vsrc vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1

xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

* consumers
* Unit mirrors repeated with m stand in for the OTA (60 units on nb1 and pb1), the
* detector (10 on nb2) and cmcancel (4 on pb2). Each drain returns to the supply
* through its own ammeter so that the mirrored current is read directly.
vmn1 vdd dn1 0
xln1 dn1 nb1 0 0 sg13_lv_nmos w=2u l=1u m=60 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmn2 vdd dn2 0
xln2 dn2 nb2 0 0 sg13_lv_nmos w=2u l=1u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmp1 dp1 0 0
xlp1 dp1 pb1 vdd vdd sg13_lv_pmos w=4u l=1u m=60 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmp2 dp2 0 0
xlp2 dp2 pb2 vdd vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcm load
* Switch junctions, gates and wiring of the other blocks, estimated at 20 pF.
cvcm vcm 0 20p

.control
set num_threads=1
tran 10n 70u 0 20n

* settling
let tramp = 10u
let window = 60u
let inb1 = i(vmn1)
let inb2 = i(vmn2)
let ipb1 = i(vmp1)
let ipb2 = i(vmp2)
let vcmv = v(vcm)
set settle_signals = ( inb1 inb2 ipb1 ipb2 vcmv )
let nominal = vector(5)
let nominal[0] = 60u
let nominal[1] = 10u
let nominal[2] = 60u
let nominal[3] = 4u
let nominal[4] = v(vsup)[length(time) - 1]/2
.include benches/measure/settle.inc
echo "settle_us = $&settle_us"

* supply current of the bias alone
let idd = -i(vsrc) - inb1 - inb2 - ipb1 - ipb2
let idd_ua = idd[last]*1e6
echo "bias_idd_ua = $&idd_ua"
.endc
.end
