* balance point and input-referred noise of the detector, shared by the noise benches
* balance point
* The preamp is biased where the detector's output crosses mid-rail, found by a
* coarse and a fine sweep of the differential input. If it never crosses, offset_uv
* is not printed and vn_uv reads 1e9. A failed meas keeps its old value, so vcross
* starts outside the sweep, and the miss is kept in a shell variable because the
* vectors stay behind in the sweep's plot.
let vlo = vmid - 25m
let vhi = vmid + 25m
dc vp $&vlo $&vhi 25u
let vcross = vlo - 1
let vdet = v(det)
meas dc vcross when vdet=$&vh cross=1
set crossed = 1
if vcross lt vlo
  set crossed = 0
  let vcross = vmid
  echo "detector_noise: det never crosses vh between vmid - 25 mV and vmid + 25 mV"
end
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
if $crossed gt 0
  echo "offset_uv = $&offset_uv"
end

* noise at the preamp output
* Input-referred figure: the rms noise at the third stage's output (o3, the
* inverter input) integrated from 1 kHz to 10 GHz, divided by the preamp's gain at
* 1 kHz, which is its DC gain.
noise v(xdut.o3) vp dec 20 1k 10g
.include benches/measure/noise.inc
if $crossed lt 1
  let vn_uv = 1e9
end
echo "preamp_gain_db = $&gain_db"
echo "vn_uv = $&vn_uv"
