tidslope detector: zcd delay on the coarse and fine slopes, both directions

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

* integrator outputs
* Each side is half the differential ramp around vdd/2, behind the OTA's output
* resistance and the output node's capacitance. The sequence is a coarse ramp up
* that overshoots by 25 mV, a fine ramp back down, a quick return to +0.4 V, a
* coarse ramp down and a fine ramp back up.
.param vc={vdd/2}
.param sc=50e3 sf=1.5625e3 vfull=0.4 vover=0.025 vend=0.005
.param t1=2u
.param t2={t1+(vfull+vover)/sc}
.param t3={t2+(vover+vend)/sf}
.param t4={t3+4u}
.param t5={t4+2u}
.param t6={t5+(vfull+vover)/sc}
.param t7={t6+(vover+vend)/sf}
vp srcp 0 pwl(0 {vc-vfull/2} {t1} {vc-vfull/2} {t2} {vc+vover/2} {t3} {vc-vend/2}
+ {t4} {vc+vfull/2} {t5} {vc+vfull/2} {t6} {vc-vover/2} {t7} {vc+vend/2})
vn srcn 0 pwl(0 {vc+vfull/2} {t1} {vc+vfull/2} {t2} {vc-vover/2} {t3} {vc+vend/2}
+ {t4} {vc-vfull/2} {t5} {vc-vfull/2} {t6} {vc+vover/2} {t7} {vc-vend/2})
rop srcp outp 20k
ron srcn outn 20k
cop outp 0 1p
con outn 0 1p

xdut vdd 0 outp outn det nb2 zcd

* next stage, one flip-flop input
xload dbuf det vdd 0 sg13g2_buf_1
xwdet det 0 cparasitic c=10f

.tran 2n {t7} 0 4n
.save v(outp) v(outn) v(det)
.csparam vh={vdd/2}
.csparam tmiss={2*t7}
.csparam tcu={t1}
.csparam tfd={t2}
.csparam tcd={t5}
.csparam tfu={t6}

.control
set num_threads=1
run
let vdiff = v(outp) - v(outn)

* crossings
* Input crossings are taken at the detector's pins. A missing edge leaves the
* default, twice the window, so the figure fails any sensible bound.
let in_cu = 0
let in_fd = 0
let in_cd = 0
let in_fu = 0
let out_cu = tmiss
let out_fd = tmiss
let out_cd = tmiss
let out_fu = tmiss
meas tran in_cu when vdiff=0 rise=1 td=$&tcu
meas tran out_cu when v(det)=$&vh rise=1 td=$&tcu
meas tran in_fd when vdiff=0 fall=1 td=$&tfd
meas tran out_fd when v(det)=$&vh fall=1 td=$&tfd
meas tran in_cd when vdiff=0 fall=1 td=$&tcd
meas tran out_cd when v(det)=$&vh fall=1 td=$&tcd
meas tran in_fu when vdiff=0 rise=1 td=$&tfu
meas tran out_fu when v(det)=$&vh rise=1 td=$&tfu
let dcu = abs(out_cu - in_cu)*1e9
let dfd = abs(out_fd - in_fd)*1e9
let dcd = abs(out_cd - in_cd)*1e9
let dfu = abs(out_fu - in_fu)*1e9
echo "delays in ns: coarse up $&dcu, fine down $&dfd, coarse down $&dcd, fine up $&dfu"

* worse of the two directions
let td_coarse_ns = dcu
if dcd > dcu
  let td_coarse_ns = dcd
end
let td_fine_ns = dfu
if dfd > dfu
  let td_fine_ns = dfd
end
echo "td_coarse_ns = $&td_coarse_ns"
echo "td_fine_ns = $&td_fine_ns"
.endc
.end
