known-answer test of margin.inc and tian.inc: one loop broken two ways
* A loop of an inverting gain of 1000 behind 10 kOhm and 1 nF, a 100 kOhm load and
* a 100 kOhm / 10 pF network back to the gain's input. The first copy is broken at
* the gain's output by Tian's probes, which see the loading; the second is broken
* exactly at the gain's control input, which draws no current.
.param gain=1000

* copy broken by Tian's probes
eamp oxi 0 fb 0 {-gain}
ro oxi ox 10k
c1 ox 0 1n
vt y ox dc 0 ac 1
it 0 y dc 0 ac 0
rl y 0 100k
rf y fb 100k
cf fb 0 10p

* copy broken at the control input
vx x 0 dc 0 ac 1
eamp2 oxi2 0 x 0 {-gain}
ro2 oxi2 ox2 10k
c12 ox2 0 1n
rl2 ox2 0 100k
rf2 ox2 fb2 100k
cf2 fb2 0 10p

.control
ac dec 50 1 1g
let tloop = -v(fb2)
.include benches/measure/margin.inc
echo "exact_gain_db = $&gain0_db"
echo "exact_margin_deg = $&margin"
echo "exact_fcross_hz = $&fcross"
let a = -i(vt)
let b = v(y)
set tian_run1 = $curplot
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 50 1 1g
let a = -i(vt)
let b = v(y)
.include benches/measure/tian.inc
.include benches/measure/margin.inc
echo "tian_gain_db = $&gain0_db"
echo "tian_margin_deg = $&margin"
echo "tian_fcross_hz = $&fcross"
.endc
.end
