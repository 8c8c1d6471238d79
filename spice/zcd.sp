* zcd: zero-crossing detector, subthreshold preamp and two inverters
.subckt zcd vdd vss outp outn zcd nb2

* input pair, resistor loads
* 10u/1u each: weak inversion at 2 uA, sets the noise floor
xm1 d1n outp tail1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=1.5p ps=11.2u pd=5.6u
xm2 d1p outn tail1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=1.5p ps=11.2u pd=5.6u
* 178 kOhm each: gain near 8 within the headroom at 1.08 V
xr1 vdd d1n vss rhigh w=0.5u l=55u
xr2 vdd d1p vss rhigh w=0.5u l=55u
* 4 x 2u/1u: 4 uA from nb2
xm5 tail1 nb2 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=3.2p ad=2.4p ps=14.4u pd=9.6u

* second stage, mirror load
* 1u/0.35u each: small gate load on stage 1
xm6 o1a d1n tail2 vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 o2 d1p tail2 vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5u/0.5u each: mirror diode and its copy, small gate load on o2
xm8 o1a o1a vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 o2 o1a vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 3 x 2u/1u: 3 uA
xm10 tail2 nb2 vss vss sg13_lv_nmos w=6u l=1u ng=3 as=2.4p ad=1.8p ps=11.6u pd=7.2u

* third stage
* xm11 copies xm8 at twice its current and xm12 copies xm10 through a cascode
* that copies the xm6/xm7 pair, so both sides of o3 balance when o2 sits at o1a.
* Without the cascode the sink saw o3 instead of tail2 and the offset reached
* 250 uV at slow.
* 2 x 0.5u/0.5u: twice xm8
xm11 o3 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u
* 1u/0.35u each: copies of xm6 and xm7
xm12a o3 d1n t3 vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12b o3 d1p t3 vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3 x 2u/1u: copy of xm10
xm12 t3 nb2 vss vss sg13_lv_nmos w=6u l=1u ng=3 as=2.4p ad=1.8p ps=11.6u pd=7.2u

* inverters
* 0.3u/0.13u: light load on o3
xm13 o4 o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
* 0.6u/0.13u: trip near mid-rail
xm14 o4 o3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
* 0.6u/0.13u: drives one flip-flop input
xm15 zcd o4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
* 1.2u/0.13u: balanced edges
xm16 zcd o4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4p ad=0.4p ps=3.1u pd=3.1u
.ends zcd
