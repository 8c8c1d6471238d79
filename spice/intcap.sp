* intcap: integrating-capacitor array with the clear, auto-zero and summing-node switches
.subckt intcap vdd vss sump sumn outp outn gp gn vcm clr clrb azs azsb azg azgb

* integrating capacitors, top plate on the summing node
* 5 pF units of 57.7 um square, eight a side for 40 pF within the kit's largest MIM device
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
* 2 pF each: holds the stored offset against gate-side leakage; the bottom plate goes to the driven summing node
xcazp gp sump cap_cmim w=36.5u l=36.5u
xcazn gn sumn cap_cmim w=36.5u l=36.5u

* gate-side T-switches
* 4u/0.13u pair a side: little charge on the gate node, 14 kOhm at slow together with the outer pair
xs1np gp azg midp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pp gp azgb midp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1nn gn azg midn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pn gn azgb midn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 16u/0.13u pair a side: on the driven side, where its charge does no harm
xs2np midp azg outn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs2pp midp azgb outn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs2nn midn azg outp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs2pn midn azgb outp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 1u/0.13u each: holds the middle node at vcm while open, so the inner pair sees no voltage
xs3p midp azgb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3n midn azgb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* summing nodes to vcm
* A second pair on clrb keeps this path open during clear. With the outputs tied to vcm through
* both the clear and the auto-zero switches, the common-mode loop would drive its own offset
* current into vcm, which the bias divider cannot absorb.
* 40u/0.13u pair a side: 1.1 kOhm at slow, so the summing nodes settle to vcm within the auto-zero clock
xsanp sump azs zp vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsapp sump azsb zp vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsann sumn azs zn vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xsapn sumn azsb zn vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
* 80u/0.13u pair a side: 0.55 kOhm at slow, away from the summing node so its junctions add no leakage there
xsbnp zp clrb yp vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xsbpp zp clr yp vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xsbnn zn clrb yn vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xsbpn zn clr yn vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* 0.77 to 0.92 kOhm each: keeps the 40 pF load resistive above 5 MHz during auto-zero when the switches are strong
xrzp yp vcm vss rppd w=1u l=3u
xrzn yn vcm vss rppd w=1u l=3u

* clear switches across the integrating capacitors
* 48u/0.13u pair a side in twelve fingers: 0.92 kOhm at slow with the channel at mid-rail
xscnp sump clr outn vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xscpp sump clrb outn vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xscnn sumn clr outp vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xscpn sumn clrb outp vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
.ends intcap
