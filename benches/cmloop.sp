tidslope cmloop: loop margin and summing-node common-mode drift of cmcancel

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcmb bias

* vcm and the loop probe
* The amplifier's reference input is the vcm pin, so a unit AC source in series
* with it gives the loop gain as T = v(x)/(v(vcmi) - v(x)), the same way as
* breaking a follower at its input. The offset storage holds nz - nr, not nz
* against vcm, so the probe enters the amplifier only at its reference inputs.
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

* int and intb from the kit's drivers
* Two Integrate windows of 32 clocks, the first after a settled rest and the
* second after the shortest rest between back-to-back conversions, 4 clocks.
* The ac cases use the dc level instead.
.param tclk={1/fclk}
.param tone={4*tclk}
.param ttwo={40*tclk}
.param tend={73*tclk}
vctl ctls 0 dc 0 pwl(0 0 {tone} 0 {tone+2n} {vdd} {tone+32*tclk} {vdd} {tone+32*tclk+2n} 0
+ {ttwo} 0 {ttwo+2n} {vdd} {ttwo+32*tclk} {vdd} {ttwo+32*tclk+2n} 0)
rctl ctls ctl 100
xdint int ctl vdd 0 sg13g2_buf_2
xdintb intb ctl vdd 0 sg13g2_inv_2

xinres vdd 0 inp inn vref sump sumn int intb inres
xdut vdd 0 inp inn vcmi sump sumn int intb nb1 cmcancel

* inres alone, for the current that cmcancel removes
vspb sumpb 0 {vc}
vsnb sumnb 0 {vc}
xbare vdd 0 inp inn vref sumpb sumnb int intb inres

* storage nodes for the ac cases
* With int high, nz and nr have no dc path, and an operating point would leave
* them wherever leakage puts them. The ac cases hold them at their levels from
* an operating point with int low, through 1 GOhm, whose pole with the 0.5 pF
* storage capacitors lies near 300 Hz, under the band of the margin. That
* operating point runs with the sources at 0 V, so that a storage node missing
* from the netlist reads 0 V instead of x or vcm and voids the margin. The
* transients open these paths.
vhn holdn 0 {vc}
rhn holdn xdut.nz 1g
vhr holdr 0 {vc}
rhr holdr xdut.nr 1g

.csparam vmid={vc}
.csparam vfull={vdd}
.csparam tone={tone}
.csparam ttwo={ttwo}
.csparam tend={tend}
.csparam tstep={tclk/25}
.csparam tone_end={tone+32*tclk+20n}
.csparam ttwo_end={ttwo+32*tclk+20n}

.control
set num_threads=1

* loop gain
* Cases 0 to 2 are Integrate at input common mode vcm - 0.1, vcm and vcm + 0.1 V,
* case 3 is the rest with int low at vcm + 0.1 V, where the pair is cut off from
* the summing nodes and the loop closes through nz. The worst margin is the figure.
set pm_worst = 180
foreach case 0 1 2 3
  let cm = 0.1*($case - 1)
  if $case = 3
    let cm = 0.1
  end
  let vpin = vmid + cm
  alter vip dc = $&vpin
  alter vin dc = $&vpin
  alter vctl dc = 0
  alter vhn dc = 0
  alter vhr dc = 0
  op
  let heldn = v(xdut.nz)
  let heldr = v(xdut.nr)
  let apart = abs(heldn - v(xdut.x)) + abs(heldr - vmid)
  set stored = 1
  if apart > 5m
    set stored = 0
  end
  alter vhn dc = $&heldn
  alter vhr dc = $&heldr
  if $case < 3
    alter vctl dc = $&vfull
  end
  ac dec 20 1k 1g
  let tloop = v(xdut.x)/(v(vcmi) - v(xdut.x))
.include benches/measure/margin.inc
  echo "case $case: loop gain $&gain0_db dB at 1 kHz, crossover $&fcross Hz, margin $&margin deg"
  if $stored = 0
    echo "error: the storage nodes do not follow x and vcm with int low; no margin"
    let margin = 0
  end
  let first = margin
  let second = $pm_worst
.include benches/measure/pick.inc
  set pm_worst = "$&smaller"
end
echo "pm_deg = $pm_worst"

* common-mode drift over Integrate
* The charge into sump and sumn over each Integrate window, edges included, with
* and without the canceller. Their mean over Cint = 40 pF is the common-mode
* movement of the summing nodes. The worse window and input level is the figure,
* and a charge that fails to measure reads 1 C.
alter rhn = 1e15
alter rhr = 1e15
alter vctl dc = 0
set drift_worst = 0
set bare_worst = 0
foreach offset -0.1 0 0.1
  let vpin = vmid + $offset
  alter vip dc = $&vpin
  alter vin dc = $&vpin
  tran $&tstep $&tend
  foreach window 1 2
    if $window = 1
      let from = tone
      let to = tone_end
    else
      let from = ttwo
      let to = ttwo_end
    end
    let qsp = 1
    let qsn = 1
    let qspb = 1
    let qsnb = 1
    meas tran qsp integ i(vsp) from=$&from to=$&to
    meas tran qsn integ i(vsn) from=$&from to=$&to
    meas tran qspb integ i(vspb) from=$&from to=$&to
    meas tran qsnb integ i(vsnb) from=$&from to=$&to
    let drift = abs(qsp + qsn)/2/40p*1e3
    let bare = abs(qspb + qsnb)/2/40p*1e3
    echo "cm offset $offset V, window $window: $&drift mV with cmcancel, $&bare mV without"
    if drift > $drift_worst
      set drift_worst = "$&drift"
    end
    if bare > $bare_worst
      set bare_worst = "$&bare"
    end
  end
  meas tran vdrv avg v(xdut.drv) from=$&ttwo to=$&ttwo_end
  meas tran vx avg v(xdut.x) from=$&ttwo to=$&ttwo_end
end
echo "cm_drift_mv = $drift_worst"
echo "cm_drift_bare_mv = $bare_worst"
.endc
.end
