tidslope model detector: zcd delays on both slopes and its offset

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

* integrator outputs
* Each side is half the differential ramp around vdd/2, behind the OTA's output
* resistance and the output node's capacitance. A coarse ramp up overshoots by
* 25 mV, a fine ramp comes back down, a coarse ramp from +0.4 V goes down and a
* fine ramp back up. Two slow ramps at a quarter of the fine slope, down and up
* through 2 mV either side, give the trip levels.
.param vc={vdd/2}
.param sc=50e3 sf=1.5625e3 vfull=0.4 vover=0.025 vend=0.005 vslow=0.002
.param t1=2u
.param t2={t1+(vfull+vover)/sc}
.param t3={t2+(vover+vend)/sf}
.param t4={t3+4u}
.param t5={t4+2u}
.param t6={t5+(vfull+vover)/sc}
.param t7={t6+(vover+vend)/sf}
.param t8={t7+1u}
.param t9={t8+8*vslow/sf}
.param t10={t9+1u}
.param t11={t10+8*vslow/sf}
vp srcp 0 pwl(0 {vc-vfull/2} {t1} {vc-vfull/2} {t2} {vc+vover/2} {t3} {vc-vend/2}
+ {t4} {vc+vfull/2} {t5} {vc+vfull/2} {t6} {vc-vover/2} {t7} {vc+vend/2}
+ {t8} {vc+vslow/2} {t9} {vc-vslow/2} {t10} {vc-vslow/2} {t11} {vc+vslow/2})
vn srcn 0 pwl(0 {vc+vfull/2} {t1} {vc+vfull/2} {t2} {vc-vover/2} {t3} {vc+vend/2}
+ {t4} {vc-vfull/2} {t5} {vc-vfull/2} {t6} {vc+vover/2} {t7} {vc-vend/2}
+ {t8} {vc-vslow/2} {t9} {vc+vslow/2} {t10} {vc+vslow/2} {t11} {vc-vslow/2})
rop srcp outp 20k
ron srcn outn 20k
cop outp 0 1p
con outn 0 1p

xdut vdd 0 outp outn det nb2 zcd

* next stage, one flip-flop input
xload dbuf det vdd 0 sg13g2_buf_1
xwdet det 0 cparasitic c=10f

.tran 2n {t11} 0 4n
.save v(outp) v(outn) v(det)
.csparam vh={vdd/2}
.csparam tmiss={2*t11}
.csparam tcu={t1}
.csparam tfd={t2}
.csparam tcd={t5}
.csparam tfu={t6}
.csparam tsd={t8}
.csparam tsu={t10}

.control
set num_threads=1
run
let vdiff = v(outp) - v(outn)

* delays from the zero crossing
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
echo "td_coarse_up_ns = $&dcu"
echo "td_fine_down_ns = $&dfd"
echo "td_coarse_down_ns = $&dcd"
echo "td_fine_up_ns = $&dfu"

* trip levels on the slow ramps
* A missing flip leaves 1 V, far outside any offset.
let trip_down = 1
let trip_up = 1
let flip_down = tmiss
let flip_up = tmiss
meas tran flip_down when v(det)=$&vh fall=1 td=$&tsd
meas tran trip_down find vdiff at=$&flip_down
meas tran flip_up when v(det)=$&vh rise=1 td=$&tsu
meas tran trip_up find vdiff at=$&flip_up
let trip_down_uv = trip_down*1e6
let trip_up_uv = trip_up*1e6
echo "trip_down_uv = $&trip_down_uv"
echo "trip_up_uv = $&trip_up_uv"
.endc
.end
