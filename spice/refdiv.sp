* refdiv: cascode mirror and two R-2R ladders steering Itop and Itop/32
.subckt refdiv vdd vss iref sump sumn vcm rp rpb rn rnb rz rzb tp tpb tn tnb tz tzb

* nmos input
* iref drops across rbn so that the gate of the cascodes sits above the gate of
* the mirror, which holds the mirror drains near 0.12 V with no extra branch.
xrbn iref nbg vss rppd w=1u l=460u
* 1u/460u: 120 kOhm, 0.12 V at 1 uA, rppd for its small spread over the corners
xmnc0 nbg iref nx0 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/1u: cascode in weak inversion, low vgs
xmn0 nx0 nbg vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/8u in 2 fingers: mirror unit, area for matching

* sinking ladder feed
xmn1 nx1 nbg vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/8u: 1:1 copy of xmn0
xmnc1 si1 iref nx1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/1u: same as xmnc0

* pmos input
* This branch runs at half current and the pmos mirror gains 2 to save 0.5 uA.
xmn2 nx2 nbg vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/8u: half of xmn0
xmnc2 pin iref nx2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/1u: half of xmnc0
xrbp pbg pin vss rppd w=0.5u l=460u
* 0.5u/460u: twice xrbn at half the current, same drop
xmpc0 pbg pin px0 vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/1u: cascode in weak inversion, low vsg
xmp0 px0 pbg vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/4u in 2 fingers: half of the output unit xmp1

* sourcing ladder feed
xmp1 px1 pbg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 16u/4u in 4 fingers: twice xmp0, wide for a low vsg at 1.08 V
xmpc1 so1 pin px1 vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 16u/1u: cascode in weak inversion, low vsg

* sourcing ladder
* Units of 1.2u/156u are 183 kOhm with 0.37% sigma each, which leaves the 1/32
* ratio about 0.26% sigma. Every 2R branch is two units in series and every
* series arm is one unit plus an always-on dummy of two switches in parallel,
* half of a steering switch's resistance.
xrsoa1 so1 sod1 vss rhigh w=1.2u l=156u
* 1.2u/156u: R unit
xmsod1n1 sod1 vdd so2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* 30u/0.13u: dummy half of the steering switch
xmsod1n2 sod1 vdd so2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod1p1 sod1 vss so2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod1p2 sod1 vss so2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsoa2 so2 sod2 vss rhigh w=1.2u l=156u
* R unit
xmsod2n1 sod2 vdd so3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod2n2 sod2 vdd so3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod2p1 sod2 vss so3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod2p2 sod2 vss so3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsoa3 so3 sod3 vss rhigh w=1.2u l=156u
* R unit
xmsod3n1 sod3 vdd so4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod3n2 sod3 vdd so4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod3p1 sod3 vss so4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod3p2 sod3 vss so4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsoa4 so4 sod4 vss rhigh w=1.2u l=156u
* R unit
xmsod4n1 sod4 vdd so5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod4n2 sod4 vdd so5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod4p1 sod4 vss so5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsod4p2 sod4 vss so5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsob1a so1 som1 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsob1b som1 soe1 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsob2a so2 som2 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsob2b som2 soe2 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsob3a so3 som3 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsob3b som3 soe3 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsob4a so4 som4 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsob4b som4 soe4 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsob5a so5 som5 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsob5b som5 soe5 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsob6a so5 som6 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsob6b som6 soe6 vss rhigh w=1.2u l=156u
* 2R lower unit

* sourcing steering
* Transmission gates of 30u/0.13u in 6 fingers, 1.3 kOhm at mid-rail at the
* slow corner. Drains face the summing nodes for the smaller junction.
xmso1pn sump rp soe1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* 30u/0.13u: under 2 kOhm at mid-rail, slow
xmso1pp sump rpb soe1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso1nn sumn rn soe1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso1np sumn rnb soe1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso1zn vcm rz soe1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso1zp vcm rzb soe1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso2pn sump rp soe2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso2pp sump rpb soe2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso2nn sumn rn soe2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso2np sumn rnb soe2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso2zn vcm rz soe2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso2zp vcm rzb soe2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso3pn sump rp soe3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso3pp sump rpb soe3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso3nn sumn rn soe3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso3np sumn rnb soe3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso3zn vcm rz soe3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso3zp vcm rzb soe3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso4pn sump rp soe4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso4pp sump rpb soe4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso4nn sumn rn soe4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso4np sumn rnb soe4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso4zn vcm rz soe4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso4zp vcm rzb soe4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso5pn sump rp soe5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso5pp sump rpb soe5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso5nn sumn rn soe5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso5np sumn rnb soe5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso5zn vcm rz soe5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso5zp vcm rzb soe5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso6pn sump tp soe6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso6pp sump tpb soe6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso6nn sumn tn soe6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso6np sumn tnb soe6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso6zn vcm tz soe6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmso6zp vcm tzb soe6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch

* sinking ladder
* Same units and dummies as the sourcing ladder.
xrsia1 si1 sid1 vss rhigh w=1.2u l=156u
* 1.2u/156u: R unit
xmsid1n1 sid1 vdd si2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* 30u/0.13u: dummy half of the steering switch
xmsid1n2 sid1 vdd si2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid1p1 sid1 vss si2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid1p2 sid1 vss si2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsia2 si2 sid2 vss rhigh w=1.2u l=156u
* R unit
xmsid2n1 sid2 vdd si3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid2n2 sid2 vdd si3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid2p1 sid2 vss si3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid2p2 sid2 vss si3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsia3 si3 sid3 vss rhigh w=1.2u l=156u
* R unit
xmsid3n1 sid3 vdd si4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid3n2 sid3 vdd si4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid3p1 sid3 vss si4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid3p2 sid3 vss si4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsia4 si4 sid4 vss rhigh w=1.2u l=156u
* R unit
xmsid4n1 sid4 vdd si5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid4n2 sid4 vdd si5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid4p1 sid4 vss si5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xmsid4p2 sid4 vss si5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* dummy switch
xrsib1a si1 sim1 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsib1b sim1 sie1 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsib2a si2 sim2 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsib2b sim2 sie2 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsib3a si3 sim3 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsib3b sim3 sie3 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsib4a si4 sim4 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsib4b sim4 sie4 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsib5a si5 sim5 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsib5b sim5 sie5 vss rhigh w=1.2u l=156u
* 2R lower unit
xrsib6a si5 sim6 vss rhigh w=1.2u l=156u
* 2R upper unit
xrsib6b sim6 sie6 vss rhigh w=1.2u l=156u
* 2R lower unit

* sinking steering
xmsi1nn sumn rp sie1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* 30u/0.13u: under 2 kOhm at mid-rail, slow
xmsi1np sumn rpb sie1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi1pn sump rn sie1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi1pp sump rnb sie1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi1zn vcm rz sie1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi1zp vcm rzb sie1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi2nn sumn rp sie2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi2np sumn rpb sie2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi2pn sump rn sie2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi2pp sump rnb sie2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi2zn vcm rz sie2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi2zp vcm rzb sie2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi3nn sumn rp sie3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi3np sumn rpb sie3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi3pn sump rn sie3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi3pp sump rnb sie3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi3zn vcm rz sie3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi3zp vcm rzb sie3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi4nn sumn rp sie4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi4np sumn rpb sie4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi4pn sump rn sie4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi4pp sump rnb sie4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi4zn vcm rz sie4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi4zp vcm rzb sie4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi5nn sumn rp sie5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi5np sumn rpb sie5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi5pn sump rn sie5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi5pp sump rnb sie5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi5zn vcm rz sie5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi5zp vcm rzb sie5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi6nn sumn tp sie6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi6np sumn tpb sie6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi6pn sump tn sie6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi6pp sump tnb sie6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi6zn vcm tz sie6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch
xmsi6zp vcm tzb sie6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* steering switch

* wire loads
xw1 sump vss cparasitic c=20f
xw2 sumn vss cparasitic c=20f
xw3 vcm vss cparasitic c=20f
.ends refdiv
