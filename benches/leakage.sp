tidslope leakage: current into the summing nodes from inres and cmcancel outside Integrate

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcmb bias

* vcm and summing nodes
* Both come from one bench level, so that only leakage, not a vcm error across
* Rin, reaches the ammeters.
.param vc={vdd/2}
vref vcm 0 {vc}
vsp sump 0 {vc}
vsn sumn 0 {vc}

* inputs at the ends of the range, through 1 kOhm sources
vip inps 0 {vc+0.35}
vin inns 0 {vc-0.35}
rinp inps inp 1k
rinn inns inn 1k

* int low, driven like the other control lines
vctl ctl 0 0
xdint int ctl vdd 0 sg13g2_buf_2
xdintb intb ctl vdd 0 sg13g2_inv_2

xinres vdd 0 inp inn vcm sump sumn int intb inres
xcancel vdd 0 inp inn vcm sump sumn int intb nb1 cmcancel

* Currents are pA: abstol must sit well below them.
.options abstol=1e-16
.csparam vmid={vc}

.control
set num_threads=1

* both input polarities
* leak_pa is the larger difference i(sump) - i(sumn), each node's own current is
* printed beside it.
set leak_worst = 0
set node_worst = 0
foreach polarity 1 -1
  let vpin = vmid + 0.35*$polarity
  let vnin = vmid - 0.35*$polarity
  alter vip dc = $&vpin
  alter vin dc = $&vnin
  tran 20n 20u
  meas tran isp avg i(vsp) from=15u to=20u
  meas tran isn avg i(vsn) from=15u to=20u
  echo "polarity $polarity: $&isp A into sump, $&isn A into sumn"
.include benches/measure/leak.inc
end
echo "leak_pa = $leak_worst"
echo "leak_node_pa = $node_worst"
.endc
.end
