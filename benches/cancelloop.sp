tidslope cancelloop: loop margin of the drawn canceller alone

* supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1

* nb1 from a bench current into the same diode as in the bias block
ibn vsupply nb1 1u
xdn nb1 nb1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vcm at mid-supply behind the bias divider's 60 kOhm and its 10 pF, and the loop probe
* The amplifier's reference input is the vcm pin, so a unit AC source in series
* with it gives the loop gain as T = v(x)/(v(vcmi) - v(x)).
.param vc={vdd/2}
vvcm vcms 0 {vc}
rvcm vcms vcm 60k
cvcm vcm 0 10p
vinj vcmi vcm dc 0 ac 1

* inputs through 1 kOhm
vip inps 0 {vc}
vin inns 0 {vc}
rinp inps inp 1k
rinn inns inn 1k

* summing nodes held at mid-supply, as the integrator holds them
vsp sumps 0 {vc}
vsn sumns 0 {vc}
rsp sumps sump 100
rsn sumns sumn 100

* int and intb from the kit's drivers
vctl ctls 0 {vdd}
rctl ctls ctl 100
xdint int ctl vdd 0 sg13g2_buf_2
xdintb intb ctl vdd 0 sg13g2_inv_2

xdut vdd 0 inp inn vcmi sump sumn int intb nb1 cmcancel

* storage nodes
* With int high, nz and nr have no dc path. The Integrate cases hold them at
* their levels from an operating point with int low, through 1 GOhm, whose pole
* with the 0.5 pF storage capacitors lies near 300 Hz. That operating point runs
* with the sources at 0 V, so that a storage node missing from the netlist reads
* 0 V instead of x or vcm and voids the margin.
vhn holdn 0 0
rhn holdn xdut.nz 1g
vhr holdr 0 0
rhr holdr xdut.nr 1g

.csparam vmid={vc}
.csparam vfull={vdd}

.control
set num_threads=1

* cases 0 to 2: Integrate at input common mode vcm - 0.1, vcm and vcm + 0.1 V
* case 3: int low at vcm + 0.1 V, the loop closed through nz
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
  let apart = abs(heldn - v(xdut.x)) + abs(heldr - v(vcmi))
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
.endc
.end
