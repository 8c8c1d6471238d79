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

* crossings, taken at the detector's pins
* 1 coarse up, 2 fine down, 3 coarse down, 4 fine up
let vout = v(det)
let starts = vector(4)
let starts[0] = tcu
let starts[1] = tfd
let starts[2] = tcd
let starts[3] = tfu
let delays = vector(4)
foreach k 1 2 3 4
  set edge_in = rise
  if $k = 2
    set edge_in = fall
  end
  if $k = 3
    set edge_in = fall
  end
  set edge_out = $edge_in
  let td = starts[$k - 1]
.include benches/measure/delay.inc
  let delays[$k - 1] = delay_ns
end
let dcu = delays[0]
let dfd = delays[1]
let dcd = delays[2]
let dfu = delays[3]
echo "delays in ns: coarse up $&dcu, fine down $&dfd, coarse down $&dcd, fine up $&dfu"

* worse of the two directions
let first = dcu
let second = dcd
.include benches/measure/pick.inc
let td_coarse_ns = larger
let first = dfu
let second = dfd
.include benches/measure/pick.inc
let td_fine_ns = larger
echo "td_coarse_ns = $&td_coarse_ns"
echo "td_fine_ns = $&td_fine_ns"
.endc
.end
