* ota: fully differential folded-cascode OTA with a Miller-compensated second stage
.subckt ota vdd vss gp gn outp outn cmc nb1 pb1

* tail and input pair
* 8u/1u in four fingers: four copies of the nb1 diode, 4 uA
xm0 tail nb1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 4u/1u, each of the pair: 45 uS at 2 uA, source 0.2 V above vss at slow
xm1 f1 gp tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 f2 gn tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* folding sources
* 8u/1u in two fingers, each of the pair: two copies of xpf, 4 uA
xm3 f1 pf vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm4 f2 pf vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cascodes
* 4u/0.5u in two fingers, each of the pair: 2 uA, short for a high pole at the fold node
xm5 o1a pc f1 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xm6 o1b pc f2 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 2u/0.5u in two fingers, each of the pair: 2 uA, short for a high pole at the sink drain
xm7 o1a nc s1 vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xm8 o1b nc s2 vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* 4u/1u in two fingers, each of the pair: two copies of the nb1 diode, 2 uA
xm9 s1 nb1 vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm10 s2 nb1 vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* second stage
* 40u/0.5u in eight fingers, each of the pair: 0.37 mS at 20 uA; a single wide finger would shift Vth by 0.15 V
xm11 outp o1a vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xm12 outn o1b vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 32u/1u in sixteen fingers, each of the pair: 20 uA with the drain at vcm, where drain-induced gain adds a quarter to sixteen copies of nb1
xm13 outp nb1 vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xm14 outn nb1 vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* Miller compensation
* 1.5 pF as two 22.34 um squares: unity gain near 4 MHz with 45 uS
xcca1 o1a za cap_cmim w=22.34u l=22.34u
xcca2 o1a za cap_cmim w=22.34u l=22.34u
* xccb1 and xccb2 match xcca1 and xcca2
xccb1 o1b zb cap_cmim w=22.34u l=22.34u
xccb2 o1b zb cap_cmim w=22.34u l=22.34u
* about 12 kOhm in two series halves: left-half-plane zero near 10 MHz, lead at the crossover in both loops
* Each half is 22.36 um, so that the extra pair of heads leaves the total as it was for one 45 um bar.
xrza1 za zam vss rppd w=1u l=22.36u
xrza2 zam outp vss rppd w=1u l=22.36u
* xrzb1 and xrzb2 match xrza1 and xrza2
xrzb1 zb zbm vss rppd w=1u l=22.36u
xrzb2 zbm outn vss rppd w=1u l=22.36u

* common-mode control
* 2u/4u: fixed share of 0.6 uA, small so that low outputs starve the fold and the loop restarts
xmb1 pf nb1 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u/1u: same device as the cmfb reference diode, so cmc balances within 5 mV of it
xmb2 pf cmc vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/1u: 2 uA, short to keep the pole of the control path above 30 MHz
xpf pf pf vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode biases
* 2u/1u: copy of the nb1 diode, 1 uA
xmb3 pc nb1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5u/2u: dense enough to leave 0.19 to 0.23 V across xm3
xpc pc pc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4u/1u: copy of the pb1 diode, 1 uA
xmb4 nc pb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.3u/4u: dense enough to leave 0.17 to 0.21 V across xm9
xnc nc nc vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ota
