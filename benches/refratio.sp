* refratio: fine-to-coarse ratio of the drawn refdiv alone, summing nodes held at vcm

* supplies
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vhost hosts 0 {vdd}
rhost hosts host 1

* vcm at mid-supply behind the bias divider's 60 kOhm and its 10 pF
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 60k
cvcm vcm 0 10p

* reference current
ib host iref dc 1u
rib host iref 100meg

xref vdd 0 iref sump sumn vcm rp rpb rn rnb rz rzb tp tpb tn tnb tz tzb refdiv

* virtual ground
* The integrator's auto-zero puts sump and sumn at vcm, so ammeters to vcm stand
* in for it and read the steered currents.
vsp sump spm 0
rsp spm vcm 1
vsn sumn snm 0
rsn snm vcm 1

* steering
* Four 20 us windows: coarse p, fine n, coarse n, fine p.
.param t1=20u t2=40u t3=60u te=2n
.param h={vdd}
vrp rp0 0 pwl(0 {h} {t1} {h} {t1+te} 0)
vrn rn0 0 pwl(0 0 {t2} 0 {t2+te} {h} {t3} {h} {t3+te} 0)
vrz rz0 0 pwl(0 0 {t1} 0 {t1+te} {h} {t2} {h} {t2+te} 0 {t3} 0 {t3+te} {h})
vtp tp0 0 pwl(0 {h} {t1} {h} {t1+te} 0 {t3} 0 {t3+te} {h})
vtn tn0 0 pwl(0 0 {t1} 0 {t1+te} {h} {t3} {h} {t3+te} 0)
vtz tz0 0 pwl(0 0)
vrpb rpb0 0 pwl(0 0 {t1} 0 {t1+te} {h})
vrnb rnb0 0 pwl(0 {h} {t2} {h} {t2+te} 0 {t3} 0 {t3+te} {h})
vrzb rzb0 0 pwl(0 {h} {t1} {h} {t1+te} 0 {t2} 0 {t2+te} {h} {t3} {h} {t3+te} 0)
vtpb tpb0 0 pwl(0 0 {t1} 0 {t1+te} {h} {t3} {h} {t3+te} 0)
vtnb tnb0 0 pwl(0 {h} {t1} {h} {t1+te} 0 {t3} 0 {t3+te} {h})
vtzb tzb0 0 pwl(0 {h})
rrp rp0 rp 1k
rrn rn0 rn 1k
rrz rz0 rz 1k
rtp tp0 tp 1k
rtn tn0 tn 1k
rtz tz0 tz 1k
rrpb rpb0 rpb 1k
rrnb rnb0 rnb 1k
rrzb rzb0 rzb 1k
rtpb tpb0 tpb 1k
rtnb tnb0 tnb 1k
rtzb tzb0 tzb 1k

.control
set num_threads=1
tran 20n 80u 0 100n

* window averages
let isum = i(vsp) - i(vsn)
meas tran coarse_p avg isum from=16u to=20u
meas tran fine_n avg isum from=36u to=40u
meas tran coarse_n avg isum from=56u to=60u
meas tran fine_p avg isum from=76u to=80u
meas tran itop avg i(vsp) from=16u to=20u
meas tran isupply avg i(vsup) from=16u to=20u
meas tran ihost avg i(vhost) from=16u to=20u

* ratio errors
.include benches/measure/ratio.inc
echo "err_p_pct = $&err_a"
echo "err_n_pct = $&err_b"
echo "err_pct = $&err_pct"

let itop_ua = itop*1e6
let idd_ua = -(isupply + ihost)*1e6
echo "itop_ua = $&itop_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
