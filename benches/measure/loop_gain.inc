* loop measurements around the probed integrator, shared by the loop benches
* operating point, output common mode brought to vcm in two steps
op
let vx = 2*v(cmc) - v(vcm)
alter vdcx dc = $&vx
op
let vx = 2*v(cmc) - v(vcm)
alter vdcx dc = $&vx
op
let vsupv = v(vdd)
set von = "$&vsupv"
let ocm_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let od_mv = 1000*(v(outp)-v(outn))
let isup_ua = -1e6*i(vsup)
echo "integrate: output cm $&ocm_mv mV from vcm, differential $&od_mv mV, supply $&isup_ua uA"

* gain in place
alter @vtn[acphase] = 180
alter @itn[acphase] = 180
ac dec 20 1 1g
let gain = db((v(oap)-v(oan))/(v(gp)-v(gn)))
let gdc = gain[0]
set gain_in_place = "$&gdc"

* Tian's loop gain
* Run 1 drives the voltage probes and run 2 the current probes, differentially
* (sgn -) or in common mode (sgn +).
foreach k 1 2 3 4
  if $k = 3
    alter vlazs dc = $von
    alter vlazg dc = $von
    alter vlint dc = 0
    op
  end
  set sgn = "-"
  let ph = 180
  if $k = 2
    set sgn = "+"
    let ph = 0
  end
  if $k = 4
    set sgn = "+"
    let ph = 0
  end
  alter @vtn[acphase] = $&ph
  alter @itn[acphase] = $&ph
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  ac dec 20 1 1g
  let a = -(i(vtp) $sgn i(vtn))/2
  let b = (v(outp) $sgn v(outn))/2
  set tian_run1 = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 20 1 1g
  let a = -(i(vtp) $sgn i(vtn))/2
  let b = (v(outp) $sgn v(outn))/2
.include benches/measure/tian.inc
.include benches/measure/margin.inc
  set margin$k = "$&margin"
  echo "loop $k: crossover $&fcross Hz, margin $&margin deg"
end

* 1 and 2 are Integrate, differential and common mode; 3 and 4 the same in auto-zero
echo "dc_gain_db = $gain_in_place"
echo "pm_deg = $margin1"
echo "cm_pm_deg = $margin2"
echo "az_pm_deg = $margin3"
echo "az_cm_pm_deg = $margin4"
