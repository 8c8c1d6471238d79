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

* control lines
* Integrate is set here. The control section switches to auto-zero by altering these levels.
vlclr l_clr 0 0
vlazs l_azs 0 0
vlazg l_azg 0 0
vlint l_int 0 {vdd}
vlph1 l_ph1 0 0
vlph2 l_ph2 0 {vdd}
vlon l_on 0 {vdd}
vloff l_off 0 0
xdclr clr l_clr vdd 0 sg13g2_buf_2
xdclrb clrb l_clr vdd 0 sg13g2_inv_2
xdazs azs l_azs vdd 0 sg13g2_buf_2
xdazsb azsb l_azs vdd 0 sg13g2_inv_2
xdazg azg l_azg vdd 0 sg13g2_buf_2
xdazgb azgb l_azg vdd 0 sg13g2_inv_2
xdint int l_int vdd 0 sg13g2_buf_2
xdintb intb l_int vdd 0 sg13g2_inv_2
xdph1 ph1 l_ph1 vdd 0 sg13g2_buf_2
xdph1b ph1b l_ph1 vdd 0 sg13g2_inv_2
xdph2 ph2 l_ph2 vdd 0 sg13g2_buf_2
xdph2b ph2b l_ph2 vdd 0 sg13g2_inv_2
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

* ota with the probes at its outputs
* Each side has a series voltage probe and a shunt current probe. The two AC runs
* below drive one set or the other, differentially or in common mode.
xota vdd 0 gp gn oap oan cmc nb1 pb1 ota
vtp outp oap dc 0 ac 1
vtn outn oan dc 0 ac 1 180
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0 180

* cmfb held in ph2, which closes the loop through the refresh capacitors
xcmfb vdd 0 outp outn vcm cmc ph1 ph1b ph2 ph2b pb1 cmfb

* dc stand-in for the ph1 refresh
* Held in ph2 the sense capacitors leave cmc without a dc level. These resistors give
* cmc = (out_cm + vx)/2, and vx is set below so that out_cm sits at vcm. Their pole
* is near 5 kHz, three decades under either crossover.
rdc1 outp cmc 200meg
rdc2 outn cmc 200meg
rdc3 cmc cmdc 100meg
vdcx cmdc 0 0

* integrator network
* The loop can only be broken at the ota outputs, which lie inside the integrator, so its
* network is copied here from spice/integrator.sp. Keep the two in step.
* integrating capacitors
xcip1 sump outn cap_cmim w=57.7u l=57.7u
xcip2 sump outn cap_cmim w=57.7u l=57.7u
xcip3 sump outn cap_cmim w=57.7u l=57.7u
xcip4 sump outn cap_cmim w=57.7u l=57.7u
xcip5 sump outn cap_cmim w=57.7u l=57.7u
xcip6 sump outn cap_cmim w=57.7u l=57.7u
xcip7 sump outn cap_cmim w=57.7u l=57.7u
xcip8 sump outn cap_cmim w=57.7u l=57.7u
xcin1 sumn outp cap_cmim w=57.7u l=57.7u
xcin2 sumn outp cap_cmim w=57.7u l=57.7u
xcin3 sumn outp cap_cmim w=57.7u l=57.7u
xcin4 sumn outp cap_cmim w=57.7u l=57.7u
xcin5 sumn outp cap_cmim w=57.7u l=57.7u
xcin6 sumn outp cap_cmim w=57.7u l=57.7u
xcin7 sumn outp cap_cmim w=57.7u l=57.7u
xcin8 sumn outp cap_cmim w=57.7u l=57.7u

* auto-zero capacitors
xcazp gp sump cap_cmim w=36.5u l=36.5u
xcazn gn sumn cap_cmim w=36.5u l=36.5u

* gate-side T-switches
xs1np gp azg midp 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pp gp azgb midp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1nn gn azg midn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pn gn azgb midn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2np midp azg outn 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs2pp midp azgb outn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs2nn midn azg outp 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs2pn midn azgb outp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs3p midp azgb vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3n midn azgb vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* summing nodes to vcm, open during clear
xsanp sump azs zp 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsapp sump azsb zp vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsann sumn azs zn 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsapn sumn azsb zn vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsbnp zp clrb yp 0 sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xsbpp zp clr yp vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xsbnn zn clrb yn 0 sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xsbpn zn clr yn vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xrzp yp vcm 0 rppd w=1u l=3u
xrzn yn vcm 0 rppd w=1u l=3u

* clear switches
xscnp sump clr outn 0 sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xscpp sump clrb outn vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xscnn sumn clr outp 0 sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xscpn sumn clrb outp vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* wire loads
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f
xwsp sump 0 cparasitic c=30f
xwsn sumn 0 cparasitic c=30f

* gate dc as left by auto-zero
* With the T-switches open the gates have no dc path. 1 GOhm to the opposite output sets
* the operating point that auto-zero leaves, and its pole lies under 100 Hz.
rgp gp outn 1g
rgn gn outp 1g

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

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(gp)={vdd/2} v(gn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}

.control
set num_threads=1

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
* The margin is read at the last downward unity crossing; a loop that never crosses reads 0.
* Run 1 drives the voltage probes and run 2 the current probes. With a = current through
* the voltage probe toward the load and b = the load-side voltage, each per side,
* T = -1/(1 - 1/(2(a2 b1 - a1 b2) + b1 - a2)), the return ratio of the loop.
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
  let a1 = -(i(vtp) $sgn i(vtn))/2
  let b1 = (v(outp) $sgn v(outn))/2
  set run1 = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 20 1 1g
  let a2 = -(i(vtp) $sgn i(vtn))/2
  let b2 = (v(outp) $sgn v(outn))/2
  let tl = -1/(1-1/(-2*({$run1}.a1*b2-{$run1}.b1*a2)+{$run1}.b1-a2))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let n = length(tdb)
  let j = 0
  let fx = 0
  let margin = 0
  while j < n - 1
    if tdb[j] >= 0
      if tdb[j+1] < 0
        let u = tdb[j]/(tdb[j] - tdb[j+1])
        let fx = real(frequency[j]) + u*(real(frequency[j+1]) - real(frequency[j]))
        let margin = 180 + tph[j] + u*(tph[j+1] - tph[j])
      end
    end
    let j = j + 1
  end
  set margin$k = "$&margin"
  echo "loop $k: crossover $&fx Hz, margin $&margin deg"
end

* 1 and 2 are Integrate, differential and common mode; 3 and 4 the same in auto-zero
echo "dc_gain_db = $gain_in_place"
echo "pm_deg = $margin1"
echo "cm_pm_deg = $margin2"
echo "az_pm_deg = $margin3"
echo "az_cm_pm_deg = $margin4"
.endc
.end
