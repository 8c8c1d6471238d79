* cmcancel: input common-mode canceller for the summing nodes
.subckt cmcancel vdd vss inp inn vcm sump sumn int intb nb1

* sense and feedback network
* Rf = Rs/2 makes drv = 2 vcm - (inp + inn)/2. All ten units are the same
* rhigh strip, so the ratio holds over corners, and rhigh keeps the
* capacitance on x small, because the pole there limits the loop.
* 250 kOhm unit: four make Rs = 1 MOhm from inp
xrs1 inp s1 vss rhigh w=0.5u l=77.1u
xrs2 s1 s2 vss rhigh w=0.5u l=77.1u
xrs3 s2 s3 vss rhigh w=0.5u l=77.1u
xrs4 s3 x vss rhigh w=0.5u l=77.1u
* 250 kOhm unit: four make Rs = 1 MOhm from inn
xrs5 inn s5 vss rhigh w=0.5u l=77.1u
xrs6 s5 s6 vss rhigh w=0.5u l=77.1u
xrs7 s6 s7 vss rhigh w=0.5u l=77.1u
xrs8 s7 x vss rhigh w=0.5u l=77.1u
* 250 kOhm unit: two make Rf = 500 kOhm
xrf1 drv f1 vss rhigh w=0.5u l=77.1u
xrf2 f1 x vss rhigh w=0.5u l=77.1u
* 250 kOhm unit: end dummies of the array, on vss
xrda1 vss vss vss rhigh w=0.5u l=77.1u
xrda2 vss vss vss rhigh w=0.5u l=77.1u

* amplifier, first stage
* x drives the diode side, so drv falls when x rises.
* 32u/4u in 8 fingers: weak inversion at 0.5 uA, area for offset; at 8u/2u the
* common-mode drift reached 8 mV in 10 mismatch samples
xm1 o1a x tail vss sg13_lv_nmos w=32u l=4u ng=8 as=7.2p ad=6.0p ps=33.8u pd=28.8u
xm2 o1 vcm tail vss sg13_lv_nmos w=32u l=4u ng=8 as=7.2p ad=6.0p ps=33.8u pd=28.8u
* 4u/4u: end dummies of the pair, every terminal on vss
xmdn1 vss vss vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdn2 vss vss vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/2u in two fingers: mirror diode at 0.5 uA
xm3 o1a o1a vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 2u/2u in two fingers: matches xm3, A B B A with it
xm4 o1 o1a vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 1u/2u: end dummies of the mirror, every terminal on vdd
xmdp1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdp2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u/1u: 1 uA from nb1
xm5 tail nb1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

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
* 40u square: 2.4 pF Miller cap, amplifier GBW near 1 MHz, under the pole that the
* larger input pair puts on x
xcc o1 drv cap_cmim w=40u l=40u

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

* T-switch, positive side
* 4u/0.3u: about 2.6 kOhm with its pmos at mid-rail, slow
xn1p bp int mp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 8u/0.3u: matches the nmos at mid-rail
xp1p bp intb mp vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
* 4u/0.3u and 8u/0.3u: summing-node half of the T
xn2p mp int sump vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp2p mp intb sump vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.2p ad=2.4p ps=4.6u pd=9.2u
* 1u/0.3u: ties the middle to vcm
xn3p mp intb vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2u/0.3u: pmos half of the tie
xp3p mp int vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* T-switch, negative side, sized as the positive side
xn1n bn int mn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp1n bn intb mn vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
xn2n mn int sumn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp2n mn intb sumn vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.2p ad=2.4p ps=4.6u pd=9.2u
xn3n mn intb vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp3n mn int vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends cmcancel
