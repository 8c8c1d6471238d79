* inres: input resistors with transmission-gate T-switches
.subckt inres vdd vss inp inn vcm sump sumn int intb

* Rin, positive side
* Eight 50 kOhm units make Rin = 400 kOhm, so Rin Cint = 16 us. The layout
* interleaves them with the negative side's units.
xrp1 sump rp1 vss rppd w=1u l=194.4u
xrp2 rp1 rp2 vss rppd w=1u l=194.4u
xrp3 rp2 rp3 vss rppd w=1u l=194.4u
xrp4 rp3 rp4 vss rppd w=1u l=194.4u
xrp5 rp4 rp5 vss rppd w=1u l=194.4u
xrp6 rp5 rp6 vss rppd w=1u l=194.4u
xrp7 rp6 rp7 vss rppd w=1u l=194.4u
xrp8 rp7 ap vss rppd w=1u l=194.4u

* Rin, negative side
xrn1 sumn rn1 vss rppd w=1u l=194.4u
xrn2 rn1 rn2 vss rppd w=1u l=194.4u
xrn3 rn2 rn3 vss rppd w=1u l=194.4u
xrn4 rn3 rn4 vss rppd w=1u l=194.4u
xrn5 rn4 rn5 vss rppd w=1u l=194.4u
xrn6 rn5 rn6 vss rppd w=1u l=194.4u
xrn7 rn6 rn7 vss rppd w=1u l=194.4u
xrn8 rn7 an vss rppd w=1u l=194.4u

* input T-switch, positive side
* The switches use l = 0.3u because the halo raises vth at minimum length, and a
* 0.13u gate is four times weaker at mid-rail at 1.08 V and 0 C.
* 8u/0.3u: about 1.3 kOhm with its pmos at mid-rail, slow
xn1p inp int mp vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
* 16u/0.3u: matches the nmos at mid-rail
xp1p inp intb mp vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.6p ad=2.4p ps=20.4u pd=9.6u
* second half of the T, sized as the first
xn2p mp int ap vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
xp2p mp intb ap vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.6p ad=2.4p ps=20.4u pd=9.6u
* 1u/0.3u and 2u/0.3u: tie the middle to vcm, only leakage flows
xn3p mp intb vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp3p mp int vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* rest switch, positive side
* 2u/0.3u and 4u/0.3u: hold the resistor end at vcm outside Integrate
xn4p ap intb vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp4p ap int vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* input T-switch, negative side, as the positive side
xn1n inn int mn vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
xp1n inn intb mn vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.6p ad=2.4p ps=20.4u pd=9.6u
xn2n mn int an vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
xp2n mn intb an vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.6p ad=2.4p ps=20.4u pd=9.6u
xn3n mn intb vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp3n mn int vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* rest switch, negative side
xn4n an intb vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp4n an int vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends inres
