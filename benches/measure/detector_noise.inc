* balance point and input-referred noise of the detector, shared by the noise benches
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
.include benches/measure/noise.inc
echo "preamp_gain_db = $&gain_db"
echo "vn_uv = $&vn_uv"
