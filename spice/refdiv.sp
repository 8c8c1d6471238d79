* refdiv: cascode mirror and two R-2R ladders steering Itop and Itop/32
.subckt refdiv vdd vss iref sump sumn vcm rp rpb rn rnb rz rzb tp tpb tn tnb tz tzb

* nmos input
* iref drops across rbn so that the gate of the cascodes sits above the gate of
* the mirror, which holds the mirror drains near 0.12 V with no extra branch.
* 1u/460u: 120 kOhm, 0.12 V at 1 uA, rppd for its small spread over the corners
xrbn iref nbg vss rppd w=1u l=460u
* 8u/1u: cascode in weak inversion, low vgs
xmnc0 nbg iref nx0 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/8u in 2 fingers: mirror unit, area for matching
xmn0 nx0 nbg vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* sinking ladder feed
* 8u/8u: 1:1 copy of xmn0
xmn1 nx1 nbg vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/1u: same as xmnc0
xmnc1 si1 iref nx1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* pmos input
* This branch runs at half current and the pmos mirror gains 2 to save 0.5 uA.
* 4u/8u: half of xmn0
xmn2 nx2 nbg vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/1u: half of xmnc0
xmnc2 pin iref nx2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5u/460u: twice xrbn at half the current, same drop
xrbp pbg pin vss rppd w=0.5u l=460u
* 8u/1u: cascode in weak inversion, low vsg
xmpc0 pbg pin px0 vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/4u in 2 fingers: half of the output unit xmp1
xmp0 px0 pbg vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* sourcing ladder feed
* 16u/4u in 4 fingers: twice xmp0, wide for a low vsg at 1.08 V
xmp1 px1 pbg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 16u/1u: cascode in weak inversion, low vsg
xmpc1 so1 pin px1 vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* sourcing ladder
* Units of 1.2u/156u are 183 kOhm with 0.37% sigma each, which leaves the 1/32
* ratio about 0.26% sigma. Every 2R branch is two units in series and every
* series arm is one unit plus an always-on dummy of two switches in parallel,
* half of a steering switch's resistance.
* series arms, an R unit and its dummy switches each
xrsoa1 so1 sod1 vss rhigh w=1.2u l=156u
xmsod1n1 sod1 vdd so2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod1n2 sod1 vdd so2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod1p1 sod1 vss so2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod1p2 sod1 vss so2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xrsoa2 so2 sod2 vss rhigh w=1.2u l=156u
xmsod2n1 sod2 vdd so3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod2n2 sod2 vdd so3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod2p1 sod2 vss so3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod2p2 sod2 vss so3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xrsoa3 so3 sod3 vss rhigh w=1.2u l=156u
xmsod3n1 sod3 vdd so4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod3n2 sod3 vdd so4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod3p1 sod3 vss so4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod3p2 sod3 vss so4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xrsoa4 so4 sod4 vss rhigh w=1.2u l=156u
xmsod4n1 sod4 vdd so5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod4n2 sod4 vdd so5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod4p1 sod4 vss so5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsod4p2 sod4 vss so5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* 2R branches, two R units each
xrsob1a so1 som1 vss rhigh w=1.2u l=156u
xrsob1b som1 soe1 vss rhigh w=1.2u l=156u
xrsob2a so2 som2 vss rhigh w=1.2u l=156u
xrsob2b som2 soe2 vss rhigh w=1.2u l=156u
xrsob3a so3 som3 vss rhigh w=1.2u l=156u
xrsob3b som3 soe3 vss rhigh w=1.2u l=156u
xrsob4a so4 som4 vss rhigh w=1.2u l=156u
xrsob4b som4 soe4 vss rhigh w=1.2u l=156u
xrsob5a so5 som5 vss rhigh w=1.2u l=156u
xrsob5b som5 soe5 vss rhigh w=1.2u l=156u
xrsob6a so5 som6 vss rhigh w=1.2u l=156u
xrsob6b som6 soe6 vss rhigh w=1.2u l=156u

* sourcing steering
* Transmission gates of 30u/0.13u in 6 fingers, 1.3 kOhm at mid-rail at the
* slow corner. Drains face the summing nodes for the smaller junction.
xmso1pn sump rp soe1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso1pp sump rpb soe1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso1nn sumn rn soe1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso1np sumn rnb soe1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso1zn vcm rz soe1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso1zp vcm rzb soe1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso2pn sump rp soe2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso2pp sump rpb soe2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso2nn sumn rn soe2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso2np sumn rnb soe2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso2zn vcm rz soe2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso2zp vcm rzb soe2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso3pn sump rp soe3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso3pp sump rpb soe3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso3nn sumn rn soe3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso3np sumn rnb soe3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso3zn vcm rz soe3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso3zp vcm rzb soe3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso4pn sump rp soe4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso4pp sump rpb soe4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso4nn sumn rn soe4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso4np sumn rnb soe4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso4zn vcm rz soe4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso4zp vcm rzb soe4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso5pn sump rp soe5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso5pp sump rpb soe5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso5nn sumn rn soe5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso5np sumn rnb soe5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso5zn vcm rz soe5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso5zp vcm rzb soe5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso6pn sump tp soe6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso6pp sump tpb soe6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso6nn sumn tn soe6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso6np sumn tnb soe6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso6zn vcm tz soe6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmso6zp vcm tzb soe6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* sinking ladder
* Same units and dummies as the sourcing ladder.
* series arms, an R unit and its dummy switches each
xrsia1 si1 sid1 vss rhigh w=1.2u l=156u
xmsid1n1 sid1 vdd si2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid1n2 sid1 vdd si2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid1p1 sid1 vss si2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid1p2 sid1 vss si2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xrsia2 si2 sid2 vss rhigh w=1.2u l=156u
xmsid2n1 sid2 vdd si3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid2n2 sid2 vdd si3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid2p1 sid2 vss si3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid2p2 sid2 vss si3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xrsia3 si3 sid3 vss rhigh w=1.2u l=156u
xmsid3n1 sid3 vdd si4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid3n2 sid3 vdd si4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid3p1 sid3 vss si4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid3p2 sid3 vss si4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xrsia4 si4 sid4 vss rhigh w=1.2u l=156u
xmsid4n1 sid4 vdd si5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid4n2 sid4 vdd si5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid4p1 sid4 vss si5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsid4p2 sid4 vss si5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* 2R branches, two R units each
xrsib1a si1 sim1 vss rhigh w=1.2u l=156u
xrsib1b sim1 sie1 vss rhigh w=1.2u l=156u
xrsib2a si2 sim2 vss rhigh w=1.2u l=156u
xrsib2b sim2 sie2 vss rhigh w=1.2u l=156u
xrsib3a si3 sim3 vss rhigh w=1.2u l=156u
xrsib3b sim3 sie3 vss rhigh w=1.2u l=156u
xrsib4a si4 sim4 vss rhigh w=1.2u l=156u
xrsib4b sim4 sie4 vss rhigh w=1.2u l=156u
xrsib5a si5 sim5 vss rhigh w=1.2u l=156u
xrsib5b sim5 sie5 vss rhigh w=1.2u l=156u
xrsib6a si5 sim6 vss rhigh w=1.2u l=156u
xrsib6b sim6 sie6 vss rhigh w=1.2u l=156u

* sinking steering, the same transmission gates
xmsi1nn sumn rp sie1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi1np sumn rpb sie1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi1pn sump rn sie1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi1pp sump rnb sie1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi1zn vcm rz sie1 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi1zp vcm rzb sie1 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi2nn sumn rp sie2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi2np sumn rpb sie2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi2pn sump rn sie2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi2pp sump rnb sie2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi2zn vcm rz sie2 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi2zp vcm rzb sie2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi3nn sumn rp sie3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi3np sumn rpb sie3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi3pn sump rn sie3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi3pp sump rnb sie3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi3zn vcm rz sie3 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi3zp vcm rzb sie3 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi4nn sumn rp sie4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi4np sumn rpb sie4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi4pn sump rn sie4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi4pp sump rnb sie4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi4zn vcm rz sie4 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi4zp vcm rzb sie4 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi5nn sumn rp sie5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi5np sumn rpb sie5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi5pn sump rn sie5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi5pp sump rnb sie5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi5zn vcm rz sie5 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi5zp vcm rzb sie5 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi6nn sumn tp sie6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi6np sumn tpb sie6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi6pn sump tn sie6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi6pp sump tnb sie6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi6zn vcm tz sie6 vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmsi6zp vcm tzb sie6 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* dummies of the drawn layout, every terminal on its rail
* 1.2u/156u: end units of the ladder row, so that every live unit has neighbours
xrdum1 vss vss vss rhigh w=1.2u l=156u
xrdum2 vss vss vss rhigh w=1.2u l=156u
* 4u/8u: ends of the nmos mirror group
xmndum1 vss vss vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmndum2 vss vss vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/1u: ends of the nmos cascode group
xmncdum1 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmncdum2 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/4u: ends of the pmos mirror group
xmpdum1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdum2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/1u: ends of the pmos cascode group
xmpcdum1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcdum2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends refdiv
