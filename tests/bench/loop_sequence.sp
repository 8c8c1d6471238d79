known-answer test of loop_gain.inc: an ideal fully differential loop with the fixture's names
* The ota is ideal: a differential gain ad behind a 1 kHz pole and a common-mode gain
* ac from cmc behind a 100 kHz pole, each output behind 30 kOhm. Its gates follow the
* outputs through a divider (beta 0.5 in Integrate, 0.8 in auto-zero), and cmc follows
* the output common mode through the fixture's dc stand-in, made a compensated divider
* of exactly 1/2 by the sense capacitors. Auto-zero (vlazs, vlazg high, vlint low) swaps
* the gate path and adds 8 pF on each output. The differential and common-mode loops
* are then two-pole loops whose gains follow from the element values
* (tests/test_loop_sequence.py), and decoupled, since the deck is symmetric.
.param ad=1000 acm=40 vq=0.6 vc0=0.3

* supply: 1.2 V into 12 kOhm, 100 uA
vsup vdd 0 1.2
rload vdd 0 12k

* control levels, Integrate as in the fixture, and vcm
vlazs l_azs 0 0
vlazg l_azg 0 0
vlint l_int 0 1.2
vvcm vcm 0 0.5

* ota
ediff dmi 0 gp gn 1
rpd dmi dmf 1k
cpd dmf 0 159.155n
ecmi cmi 0 cmc 0 1
rpc cmi cmf 1k
cpc cmf 0 1.59155n
bop opi 0 v = {vq} - {ad/2}*v(dmf) - {acm}*(v(cmf) - {vc0})
bon oni 0 v = {vq} + {ad/2}*v(dmf) - {acm}*(v(cmf) - {vc0})
ro1 opi oap 30k
ro2 oni oan 30k

* probes at the ota outputs, as in the fixture
vtp outp oap dc 0 ac 1
vtn outn oan dc 0 ac 1 180
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0 180
cl1 outp 0 2p
cl2 outn 0 2p

* common-mode sense: the fixture's dc stand-in, and sense capacitors that make it 1/2
rdc1 outp cmc 200meg
rdc2 outn cmc 200meg
rdc3 cmc cmdc 100meg
vdcx cmdc 0 0
cs1 outp cmc 1p
cs2 outn cmc 1p
ccmc cmc 0 2p

* switches: 1 mOhm when their level is above 0.6 V, 1 POhm below
* gates: 400 kOhm to ground, 400 kOhm from the output in Integrate, 100 kOhm in auto-zero
bint1 outp fip i = v(outp,fip)*(1k*u(v(l_int)-0.6) + 1f)
rf1 fip gp 400k
bint2 outn fin i = v(outn,fin)*(1k*u(v(l_int)-0.6) + 1f)
rf2 fin gn 400k
bazg1 outp fap i = v(outp,fap)*(1k*u(v(l_azg)-0.6) + 1f)
rfa1 fap gp 100k
bazg2 outn fan i = v(outn,fan)*(1k*u(v(l_azg)-0.6) + 1f)
rfa2 fan gn 100k
rg1 gp 0 400k
rg2 gn 0 400k

* auto-zero load on the outputs
bazs1 outp azp i = v(outp,azp)*(1k*u(v(l_azs)-0.6) + 1f)
caz1 azp 0 8p
bazs2 outn azn i = v(outn,azn)*(1k*u(v(l_azs)-0.6) + 1f)
caz2 azn 0 8p

.control
set num_threads=1
.include benches/measure/loop_gain.inc
.endc
.end
