tidslope noise: input-referred noise of the zcd preamp from .noise

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

* integrator outputs
* The OTA's output resistance is kept but made noiseless, because its noise
* belongs to the integrator and would otherwise swamp the detector's own.
.param vc={vdd/2}
vp srcp 0 dc {vc} ac 1
vn srcn 0 dc {vc}
rop srcp outp 20k noisy=0
ron srcn outn 20k noisy=0
cop outp 0 1p
con outn 0 1p

xdut vdd 0 outp outn det nb2 zcd

* next stage
xload dbuf det vdd 0 sg13g2_buf_1
xwdet det 0 cparasitic c=10f
.csparam vh={vdd/2}
.csparam vmid={vc}

.control
set num_threads=1

* balance point
* The preamp is biased where the detector's output crosses mid-rail, found by a
* coarse and a fine sweep of the differential input. If it never crosses, the
* input stays at vcm, where the gain comes out near zero and the figure fails.
let vlo = vmid - 25m
let vhi = vmid + 25m
dc vp $&vlo $&vhi 25u
let vcross = vmid
let vdet = v(det)
meas dc vcross when vdet=$&vh cross=1
set balance = "$&vcross"
let vlo = $balance - 50u
let vhi = $balance + 50u
dc vp $&vlo $&vhi 0.05u
let vfine = $balance
let vdet = v(det)
meas dc vfine when vdet=$&vh cross=1
set balance = "$&vfine"
alter vp dc = $balance
let offset_uv = ($balance - vmid)*1e6
echo "offset_uv = $&offset_uv"

* noise at the preamp output
* Input-referred figure: the rms noise at the third stage's output (o3, the
* inverter input) integrated from 1 kHz to 10 GHz, divided by the preamp's gain at
* 1 kHz, which is its DC gain.
noise v(xdut.o3) vp dec 20 1k 10g
set total = "$&onoise_total"
setplot previous
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
let vn_uv = $total/gain*1e6
let gain_db = 20*log10(gain)
echo "preamp_gain_db = $&gain_db"
echo "vn_uv = $&vn_uv"
.endc
.end
