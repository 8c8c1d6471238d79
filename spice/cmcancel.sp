* cmcancel: input common-mode canceller for the summing nodes
.subckt cmcancel vdd vss inp inn vcm sump sumn int intb nb1

* sense and feedback network
* Rf = Rs/2 makes drv = 2 vcm - (inp + inn)/2. All 25 units are the same rppd
* strip, so the ratio holds over corners. The earlier rhigh network, a sixth of
* the area, spread the ratio by 0.7% (sigma), which moved drv by up to 2 mV in 10
* mismatch samples once the amplifier's offset was stored.
* 100 kOhm unit: ten make Rs = 1 MOhm from inp
xrs1 inp s1 vss rppd w=0.5u l=196.6u
xrs2 s1 s2 vss rppd w=0.5u l=196.6u
xrs3 s2 s3 vss rppd w=0.5u l=196.6u
xrs4 s3 s4 vss rppd w=0.5u l=196.6u
xrs5 s4 s5 vss rppd w=0.5u l=196.6u
xrs6 s5 s6 vss rppd w=0.5u l=196.6u
xrs7 s6 s7 vss rppd w=0.5u l=196.6u
xrs8 s7 s8 vss rppd w=0.5u l=196.6u
xrs9 s8 s9 vss rppd w=0.5u l=196.6u
xrs10 s9 x vss rppd w=0.5u l=196.6u
* 100 kOhm unit: ten make Rs = 1 MOhm from inn
xrs11 inn s11 vss rppd w=0.5u l=196.6u
xrs12 s11 s12 vss rppd w=0.5u l=196.6u
xrs13 s12 s13 vss rppd w=0.5u l=196.6u
xrs14 s13 s14 vss rppd w=0.5u l=196.6u
xrs15 s14 s15 vss rppd w=0.5u l=196.6u
xrs16 s15 s16 vss rppd w=0.5u l=196.6u
xrs17 s16 s17 vss rppd w=0.5u l=196.6u
xrs18 s17 s18 vss rppd w=0.5u l=196.6u
xrs19 s18 s19 vss rppd w=0.5u l=196.6u
xrs20 s19 x vss rppd w=0.5u l=196.6u
* 100 kOhm unit: five make Rf = 500 kOhm
xrf1 drv f1 vss rppd w=0.5u l=196.6u
xrf2 f1 f2 vss rppd w=0.5u l=196.6u
xrf3 f2 f3 vss rppd w=0.5u l=196.6u
xrf4 f3 f4 vss rppd w=0.5u l=196.6u
xrf5 f4 x vss rppd w=0.5u l=196.6u
* 100 kOhm unit: end dummies of the array, on vss
xrda1 vss vss vss rppd w=0.5u l=196.6u
xrda2 vss vss vss rppd w=0.5u l=196.6u

* amplifier, first stage
* xm1 (g1) and xm9 (nz) drive the diode side, xm2 (vcm) and xm10 (nr) the output
* side, so o1 follows (g1 - vcm) + (nz - nr). While int is low, g1 sits at vcm and
* the loop closes through nz, so that nz - nr settles at whatever cancels the static
* error of both stages. During Integrate g1 takes over from x and nz - nr holds on
* xcn and xcr, so x settles at vcm.
* The two pairs have tails of their own. On one shared tail, a drifted start left
* nz and nr held 80 mV above the settled vcm, so in weak inversion they took nearly
* all the current, the g1 pair lost its gain and drv ran to the rail.
* 16u/4u in two 8u fingers: weak inversion at 0.25 uA, all four alike for the
* common centroid
xm1 o1a g1 tail vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 16u/4u: nulling input, the same gm as xm1, so both phases see the same loop gain
xm9 o1a nz tailz vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 16u/4u: reference side, as xm1
xm2 o1 vcm tail vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 16u/4u: reference of the nulling input, as xm9
xm10 o1 nr tailz vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 8u/4u: end dummies of the four, every terminal on vss
xmdn1 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmdn2 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2u/2u in two fingers: mirror diode at 0.5 uA
xm3 o1a o1a vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 2u/2u in two fingers: matches xm3, A B B A with it
xm4 o1 o1a vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 1u/2u: end dummies of the mirror, every terminal on vdd
xmdp1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdp2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/1u: 0.5 uA from nb1, half the nb1 diode at its length
xm5 tail nb1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 1u/1u: tail of the nulling pair, as xm5
xm11 tailz nb1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* delayed phases
* Every switch but the storage switches follows int through 50 kOhm, a few ns
* late, so that nz and nr are held before g1 and the pair move.
* 0.5u x 17u: 50 kOhm, 5 ns with the 0.1 pF of gates on each line
xrd1 int intd vss rhigh w=0.5u l=17u
xrd2 intb intbd vss rhigh w=0.5u l=17u

* input switches
* They sit at mid-rail with their gates on the rails and carry only gate current,
* so all are the 1u/0.3u and 2u/0.3u pair of the T-switch ties. The nz and nr
* switches take int and intb directly and open first.
* 1u/0.3u and 2u/0.3u: x to g1 during Integrate
xn5 x intd g1 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp5 x intbd g1 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1u/0.3u and 2u/0.3u: g1 to vcm while int is low
xn6 vcm intbd g1 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp6 vcm intd g1 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1u/0.3u and 2u/0.3u: x to nz while int is low
xn7 x intb nz vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp7 x int nz vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1u/0.3u and 2u/0.3u: vcm to nr, a copy of the nz switch so that their charges cancel
xn8 vcm intb nr vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp8 vcm int nr vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* offset storage
* 18.4u square: 0.5 pF, 130 uV of kT/C between nz and nr. At 1 pF it put a pole
* on x near the crossover, and the loop with int low kept only 40 degrees at fast.
xcn nz vss cap_cmim w=18.4u l=18.4u
* 18.4u square: as xcn
xcr nr vss cap_cmim w=18.4u l=18.4u

* second stage
* The sink's cascode takes its gate from vcm like xm2, so xm7 sees about the
* tail's drain voltage. Without it xm7 ran 17% above xm5 and the offset
* drifted the summing nodes by 1 mV.
* 6 x 2u/2u: six times xm4, 3 uA at the same density
xm6 drv o1 vdd vdd sg13_lv_pmos w=12u l=2u ng=6 as=4.2p ad=3.6p ps=18.6u pd=14.4u
* 16u/1u: cascode, weak inversion at 3 uA
xm8 drv vcm sk vss sg13_lv_nmos w=16u l=1u ng=4 as=4.8p ad=3.2p ps=20.4u pd=13.6u
* 3 x 2u/1u: 3 uA, sinks the 0.7 uA load at vcm + 0.1 V input
xm7 sk nb1 vss vss sg13_lv_nmos w=6u l=1u ng=3 as=2.4p ad=1.8p ps=11.6u pd=7.2u
* 28.3u square: 1.2 pF Miller cap, half of the earlier 2.4 pF for half the input gm
xcc o1 drv cap_cmim w=28.3u l=28.3u

* matched pair to the summing nodes
* 50 kOhm unit: eight match Rin
xrmp1 drv rmp1 vss rppd w=1u l=194.4u
xrmp2 rmp1 rmp2 vss rppd w=1u l=194.4u
xrmp3 rmp2 rmp3 vss rppd w=1u l=194.4u
xrmp4 rmp3 rmp4 vss rppd w=1u l=194.4u
xrmp5 rmp4 rmp5 vss rppd w=1u l=194.4u
xrmp6 rmp5 rmp6 vss rppd w=1u l=194.4u
xrmp7 rmp6 rmp7 vss rppd w=1u l=194.4u
xrmp8 rmp7 bp vss rppd w=1u l=194.4u
xrmn1 drv rmn1 vss rppd w=1u l=194.4u
xrmn2 rmn1 rmn2 vss rppd w=1u l=194.4u
xrmn3 rmn2 rmn3 vss rppd w=1u l=194.4u
xrmn4 rmn3 rmn4 vss rppd w=1u l=194.4u
xrmn5 rmn4 rmn5 vss rppd w=1u l=194.4u
xrmn6 rmn5 rmn6 vss rppd w=1u l=194.4u
xrmn7 rmn6 rmn7 vss rppd w=1u l=194.4u
xrmn8 rmn7 bn vss rppd w=1u l=194.4u
* 50 kOhm unit: end dummies of the pair's array, on vss
xrdb1 vss vss vss rppd w=1u l=194.4u
xrdb2 vss vss vss rppd w=1u l=194.4u

* load of the pair while int is low
* Outside Integrate each end of the pair goes through 400 kOhm more to its input,
* so drv carries the same current as in Integrate, 2 (drv - vcm)/400k in all,
* and the stored offset includes the second stage's answer to that load. With the
* pair simply cut off, the 0.5 uA step at vcm +- 0.1 V moved x by 0.5 mV.
* 100 kOhm unit: four on each side, the same strip as the sense network
xrlp1 inp lp1 vss rppd w=0.5u l=196.6u
xrlp2 lp1 lp2 vss rppd w=0.5u l=196.6u
xrlp3 lp2 lp3 vss rppd w=0.5u l=196.6u
xrlp4 lp3 lp4 vss rppd w=0.5u l=196.6u
xrln1 inn ln1 vss rppd w=0.5u l=196.6u
xrln2 ln1 ln2 vss rppd w=0.5u l=196.6u
xrln3 ln2 ln3 vss rppd w=0.5u l=196.6u
xrln4 ln3 ln4 vss rppd w=0.5u l=196.6u
* 1u/0.3u and 2u/0.3u: about 10 kOhm, so that the 800 kOhm path to the inputs
* draws what the pair draws through 400 kOhm and the T-switch's 5 kOhm
xn9p bp intbd lp4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp9p bp intd lp4 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn9n bn intbd ln4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp9n bn intd ln4 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* T-switch, positive side
* 4u/0.3u: about 2.6 kOhm with its pmos at mid-rail, slow
xn1p bp intd mp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 8u/0.3u: matches the nmos at mid-rail
xp1p bp intbd mp vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
* 4u/0.3u and 8u/0.3u: summing-node half of the T
xn2p mp intd sump vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp2p mp intbd sump vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.2p ad=2.4p ps=4.6u pd=9.2u
* 1u/0.3u: ties the middle to vcm
xn3p mp intbd vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2u/0.3u: pmos half of the tie
xp3p mp intd vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* T-switch, negative side, sized as the positive side
xn1n bn intd mn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp1n bn intbd mn vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
xn2n mn intd sumn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp2n mn intbd sumn vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.2p ad=2.4p ps=4.6u pd=9.2u
xn3n mn intbd vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp3n mn intd vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends cmcancel
