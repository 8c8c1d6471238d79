tidslope cmloop: loop margin and residual common-mode current of cmcancel

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcmb bias

* vcm and the loop probe
* The amplifier's non-inverting input is the vcm pin, so a unit AC source in
* series with it gives the loop gain as T = v(x)/(v(vcmi) - v(x)), the same
* way as breaking a follower at its input.
.param vc={vdd/2}
vref vref 0 {vc}
vinj vcmi vref dc 0 ac 1

* inputs through 1 kOhm sources
vip inps 0 {vc}
vin inns 0 {vc}
rinp inps inp 1k
rinn inns inn 1k

* summing nodes held at vcm, as the integrator holds them
vsp sump 0 {vc}
vsn sumn 0 {vc}

* int, driven like the other control lines
vctl ctl 0 {vdd}
xdint int ctl vdd 0 sg13g2_buf_2
xdintb intb ctl vdd 0 sg13g2_inv_2

xinres vdd 0 inp inn vref sump sumn int intb inres
xdut vdd 0 inp inn vcmi sump sumn int intb nb1 cmcancel

* inres alone, for the current that cmcancel removes
vspb sumpb 0 {vc}
vsnb sumnb 0 {vc}
xbare vdd 0 inp inn vref sumpb sumnb int intb inres

.csparam vmid={vc}
.csparam vfull={vdd}
.csparam tint={32/fclk}

.control
set num_threads=1

* loop gain
* Cases 0 to 2 are Integrate at input common mode vcm - 0.1, vcm and vcm + 0.1 V,
* case 3 has the pair cut off at vcm + 0.1 V. The worst margin is the figure.
set pm_worst = 180
foreach case 0 1 2 3
  let cm = 0.1*($case - 1)
  let vion = vfull
  if $case = 3
    let cm = 0.1
    let vion = 0
  end
  let vpin = vmid + cm
  alter vip dc = $&vpin
  alter vin dc = $&vpin
  alter vctl dc = $&vion
  ac dec 20 1k 1g
  let tloop = v(xdut.x)/(v(vcmi) - v(xdut.x))
.include benches/measure/margin.inc
  echo "case $case: loop gain $&gain0_db dB at 1 kHz, crossover $&fcross Hz, margin $&margin deg"
  let first = margin
  let second = $pm_worst
.include benches/measure/pick.inc
  set pm_worst = "$&smaller"
end
echo "pm_deg = $pm_worst"

* residual common-mode current
* The mean current into sump and sumn during Integrate, with and without the
* canceller. Over the 32 integrate clocks it moves the summing nodes by about
* I T0 / Cint on 40 pF, which bounds their common-mode drift.
alter vctl dc = $&vfull
set drift_worst = 0
set bare_worst = 0
foreach offset -0.1 0 0.1
  let vpin = vmid + $offset
  alter vip dc = $&vpin
  alter vin dc = $&vpin
  tran 20n 10u
  meas tran isp avg i(vsp) from=8u to=10u
  meas tran isn avg i(vsn) from=8u to=10u
  meas tran ispb avg i(vspb) from=8u to=10u
  meas tran isnb avg i(vsnb) from=8u to=10u
  let icm = abs(isp + isn)/2
  let icmb = abs(ispb + isnb)/2
  let drift = icm*tint/40p*1e3
  let bare = icmb*tint/40p*1e3
  echo "cm offset $offset V: $&icm A into each summing node, $&icmb A without cmcancel"
  meas tran vdrv avg v(xdut.drv) from=8u to=10u
  meas tran vx avg v(xdut.x) from=8u to=10u
  if drift > $drift_worst
    set drift_worst = "$&drift"
  end
  if bare > $bare_worst
    set bare_worst = "$&bare"
  end
end
echo "cm_drift_mv = $drift_worst"
echo "cm_drift_bare_mv = $bare_worst"
.endc
.end
