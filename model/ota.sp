tidslope model ota: DC gain of the OTA in place in the integrator, Integrate configuration

* supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1

* bias lines from bench currents into the same diodes as in the bias block
ibn vsupply nb1 1u
* 2u/1u and 4u/1u: the bias block's nb1 and pb1 diodes, so the OTA sees its own bias levels
xdn nb1 nb1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp pb1 0 1u
xdp pb1 pb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcm at mid-supply behind the bias divider's 60 kOhm and its 10 pF
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 60k
cvcm vcm 0 10p

* inputs at mid-supply through 1 kOhm
vip inps 0 {vdd/2}
rip inps inp 1k
vin inns 0 {vdd/2}
rin inns inn 1k

.include benches/fixtures/probed_integrator.inc

* the input resistors on the summing nodes, and the wire loads of the top level
xinres vdd 0 inp inn vcm sump sumn int intb inres
xwsump sump 0 cparasitic c=60f
xwsumn sumn 0 cparasitic c=60f
xwoutp outp 0 cparasitic c=40f
xwoutn outn 0 cparasitic c=40f

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(gp)={vdd/2} v(gn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}

.control
set num_threads=1
.include benches/measure/loop_gain.inc
.endc
.end
