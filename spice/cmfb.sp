* cmfb: switched-capacitor common-mode feedback for the ota
.subckt cmfb vdd vss outp outn vcm cmc ph1 ph1b ph2 ph2b pb1

* reference
* 4u/1u: copy of the pb1 diode, 1 uA
xmr1 ref pb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/1u: same device as xmb2 in the ota, so ref sits where cmc balances the fold
xmr2 ref ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 150 fF: holds ref while the refresh capacitors load it
xcr ref vss cap_cmim w=10u l=10u

* sense capacitors
* 150 fF: seven times the gate of xmb2
xcsp outp cmc cap_cmim w=10u l=10u
xcsn outn cmc cap_cmim w=10u l=10u

* refresh capacitors, charged to vcm - ref in ph1 and laid across the sense capacitors in ph2
* 150 fF: equal to the sense capacitor, so each ph2 halves the error
xctp ap bp cap_cmim w=10u l=10u
xctn an bn cap_cmim w=10u l=10u

* ph1: refresh
* All switches are 0.5u/0.13u, which settles 150 fF in a few ns at slow with little
* charge. The p-channel halves sit at mid-rail and cancel part of the charge; xs3 and
* xs4 see ref near 0.3 V, where an n-channel switch alone is strong.
xs1 ap ph1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p ap ph1b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 an ph1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p an ph1b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 bp ph1 ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 bn ph1 ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ph2: share
* the same switches as in ph1, so the kick on both outputs is alike
xs5 ap ph2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5p ap ph2b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6 an ph2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6p an ph2b outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs7 bp ph2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs8 bn ph2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cmfb
