* loop: the ota in the integrator loop, broken at its outputs by Tian's method

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

* inputs at mid-supply through 1 kOhm, reference current idle
vip inps 0 {vdd/2}
rip inps inp 1k
vin inns 0 {vdd/2}
rin inns inn 1k
iref vsupply iref 1u
rirefpar vsupply iref 100meg

* steering lines of the divider, idle: both ladders to vcm
vlon l_on 0 {vdd}
vloff l_off 0 0
xdrz rz l_on vdd 0 sg13g2_buf_2
xdrzb rzb l_on vdd 0 sg13g2_inv_2
xdtz tz l_on vdd 0 sg13g2_buf_2
xdtzb tzb l_on vdd 0 sg13g2_inv_2
xdrp rp l_off vdd 0 sg13g2_buf_2
xdrpb rpb l_off vdd 0 sg13g2_inv_2
xdrn rn l_off vdd 0 sg13g2_buf_2
xdrnb rnb l_off vdd 0 sg13g2_inv_2
xdtp tp l_off vdd 0 sg13g2_buf_2
xdtpb tpb l_off vdd 0 sg13g2_inv_2
xdtn tn l_off vdd 0 sg13g2_buf_2
xdtnb tnb l_off vdd 0 sg13g2_inv_2

.include benches/fixtures/probed_integrator.inc

* the blocks on the summing nodes and outputs
xinres vdd 0 inp inn vcm sump sumn int intb inres
xcancel vdd 0 inp inn vcm sump sumn int intb nb1 cmcancel
xref vdd 0 iref sump sumn vcm rp rpb rn rnb rz rzb tp tpb tn tnb tz tzb refdiv
xzcd vdd 0 outp outn zcd nb2 zcd
czcd zcd 0 5f
xwsump sump 0 cparasitic c=60f
xwsumn sumn 0 cparasitic c=60f
xwoutp outp 0 cparasitic c=40f
xwoutn outn 0 cparasitic c=40f

* canceller storage nodes
* With int high, nz and nr have no dc path, and the operating point at slow failed with
* the drawn canceller. They are held through 1 GOhm at their levels from an operating
* point with int low, as in the canceller's own loop benches; the pole with the 0.5 pF
* storage capacitors lies near 300 Hz. That operating point runs with the sources at
* 0 V, so that a storage node missing from the netlist reads 0 V and voids the figures.
vhn holdn 0 0
rhn holdn xcancel.nz 1g
vhr holdr 0 0
rhr holdr xcancel.nr 1g

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(gp)={vdd/2} v(gn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}

.control
set num_threads=1

* storage levels from int low
alter vlint dc = 0
op
let heldn = v(xcancel.nz)
let heldr = v(xcancel.nr)
let apart = abs(heldn - v(xcancel.x)) + abs(heldr - v(vcm))
set stored = 1
if apart > 5m
  set stored = 0
end
let vsupv = v(vdd)
alter vhn dc = $&heldn
alter vhr dc = $&heldr
alter vlint dc = $&vsupv
setplot const

.include benches/measure/loop_gain.inc

if $stored = 0
  echo "error: the canceller's storage nodes do not follow x and vcm with int low; no loop figures"
  echo "dc_gain_db = 0"
  echo "pm_deg = 0"
  echo "cm_pm_deg = 0"
  echo "az_pm_deg = 0"
  echo "az_cm_pm_deg = 0"
end
.endc
.end
