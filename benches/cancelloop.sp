tidslope cancelloop: loop margin of the drawn canceller alone

* supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1

* nb1 from a bench current into the same diode as in the bias block
ibn vsupply nb1 1u
xdn nb1 nb1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vcm and the loop probe
* vcm sits at mid-supply behind the bias divider's 60 kOhm and its 10 pF. The
* amplifier's reference input is the vcm pin, so a unit AC source in series with
* it gives the loop gain as T = v(x)/(v(vcmi) - v(x)).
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

.csparam vmid={vc}
.csparam vfull={vdd}

.control
set num_threads=1

* cases 0 to 2: Integrate at input common mode vcm - 0.1, vcm and vcm + 0.1 V
* case 3: int low at vcm + 0.1 V, the pair cut off from the summing nodes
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
.endc
.end
