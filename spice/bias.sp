* bias: beta multiplier with start-up, four 1 uA bias lines and vcm
.subckt bias vdd vss nb1 pb1 nb2 pb2 vcm

* core
* 2u/4u: long unit shared with the pb copies, which see the same drain voltage
xmn1 nx na vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u/1u: cascode that holds nx at the copies' level
xmc1 na ncas nx vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 16u/4u in 8 fingers: K = 8 puts about 100 mV across rs
xmn2 nb na ns vss sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* 1u/390u: 100 kOhm sets 1 uA, rppd for its small spread and tempco
xrs ns vss vss rppd w=1u l=390u
* 4u/4u: long for a small output conductance
xmp1 na nb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/4u: diode of the core mirror
xmp2 nb nb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* core gate bypass
* The core gates are tied to their own rails for supply steps, which also holds
* the core in its zero-current state during a ramp, so only xmst starts it.
* 36.5u square: 2 pF against kicks from the consumers' switching
xcn na vss cap_cmim w=36.5u l=36.5u
* 36.5u square: 2 pF, the pmos gates follow vdd
xcp vdd nb cap_cmim w=36.5u l=36.5u

* cascode bias
* 1u/4u: a quarter of the core current
xmp7 ncas nb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/4u: upper of two stacked diodes
xmn7 ncas ncas nc2 vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/4u: lower diode, two vgs put the cascode sources near 0.25 V
xmn8 nc2 nc2 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* 0.15u/50u: weak pull-up, about 0.1 uA that stays on
xmps st vss vdd vdd sg13_lv_pmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* 0.5u/4u: a quarter of the core current, so the start-up lets go only above 0.4 uA
xmns st na vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2u/1u: pulls the pmos gates down while the core is off
xmst nb st na vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos lines
* 4u/4u: 1:1 copy of xmp1
xmp3 nb1 nb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/1u: the nb1 diode as defined
xmn3 nb1 nb1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 nb2 nb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/1u: the nb2 diode as defined
xmn4 nb2 nb2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos lines
* 2u/4u: 1:1 copy of xmn1
xmn5 nx1 na vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u/1u: cascode, same as xmc1
xmc5 pb1 ncas nx1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/1u: the pb1 diode as defined
xmp5 pb1 pb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn6 nx2 na vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc6 pb2 ncas nx2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/1u: the pb2 diode as defined
xmp6 pb2 pb2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcm divider
* 1u/460u: 120 kOhm a side, 60 kOhm Thevenin and 5 uA at 1.2 V
xrt vdd vcm vss rppd w=1u l=460u
* 1u/460u: matches xrt
xrb vcm vss vss rppd w=1u l=460u
* 57.7u square: 5 pF, two units because one device is limited to 5625 um2
xcb1 vcm vss cap_cmim w=57.7u l=57.7u
* 57.7u square: second 5 pF, 60 kOhm x 30 pF with the load is 1.8 us
xcb2 vcm vss cap_cmim w=57.7u l=57.7u

* layout dummies, every terminal on its rail
* 2u/4u: one at each end of the core pair group
xmdn1 vss vss vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn2 vss vss vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u/4u: one at each end of the core mirror group
xmdp1 vdd vdd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdp2 vdd vdd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u/97.5u: one at each side of the xrs stripes
xrd1 vss vss vss rppd w=1u l=97.5u
xrd2 vss vss vss rppd w=1u l=97.5u
* 1u/115u: one at each side of the divider stripes
xrd3 vss vss vss rppd w=1u l=115u
xrd4 vss vss vss rppd w=1u l=115u
.ends bias
