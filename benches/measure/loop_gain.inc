* loop measurements around the probed integrator, shared by the loop benches

* every source the sequence sets must be in the deck
* An alter of a missing source only prints an error, and a missing current probe
* read plausible margins. With one missing, every figure reads 0.
let sources = 0
let sources = 1 + 0*(@vdcx[dc] + @vtp[acmag] + @vtn[acmag] + @itp[acmag] + @itn[acmag] + @vlazs[dc] + @vlazg[dc] + @vlint[dc] + @vsup[dc])

* operating point, output common mode brought to vcm in two steps
* vdcx = 2 cmc - vcm puts out_cm at vcm through the fixture's dc stand-in. The first
* step can move vdcx by 100 mV, and an op from scratch there fell back to the
* transient start at slow with the drawn leaves, so it is a dc sweep from the
* netlist value instead, each point starting from the last. The sweep ends half a
* step past vx because a stop at vx can lose its last point to rounding.
op
let vx0 = @vdcx[dc]
let vx = 2*v(cmc) - v(vcm)
let vxstep = (vx - vx0)/20
let vxend = vx + vxstep/2
if abs(vxstep) > 1e-9
  dc vdcx $&vx0 $&vxend $&vxstep
  let nlast = length(v(cmc)) - 1
  let vx = 2*v(cmc)[nlast] - v(vcm)[nlast]
end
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
* a missing node reads 0 dB
let gain = 0
let gdc = 0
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

if sources = 0
  echo "error: loop_gain.inc: a source it sets (vdcx, vtp, vtn, itp, itn, vlazs, vlazg, vlint, vsup) is missing"
  set gain_in_place = 0
  set margin1 = 0
  set margin2 = 0
  set margin3 = 0
  set margin4 = 0
end

* 1 and 2 are Integrate, differential and common mode; 3 and 4 the same in auto-zero
echo "dc_gain_db = $gain_in_place"
echo "pm_deg = $margin1"
echo "cm_pm_deg = $margin2"
echo "az_pm_deg = $margin3"
echo "az_cm_pm_deg = $margin4"
