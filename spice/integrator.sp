* integrator: fully differential RC integrator with auto-zero, wired from the ota, cmfb and intcap leaves
.subckt integrator vdd vss sump sumn outp outn vcm nb1 pb1 clr clrb azs azsb azg azgb ph1 ph1b ph2 ph2b

xota vdd vss gp gn outp outn cmc nb1 pb1 ota
xcmfb vdd vss outp outn vcm cmc ph1 ph1b ph2 ph2b pb1 cmfb
xcap vdd vss sump sumn outp outn gp gn vcm clr clrb azs azsb azg azgb intcap

* wire loads between the leaves
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
xwsp sump vss cparasitic c=30f
xwsn sumn vss cparasitic c=30f
.ends integrator
