tidslope noise: input-referred noise of the zcd preamp from .noise
* The bias block is included for the detector's own configuration, where it is no cell
* and serves as the bench's bias source; where it is a cell, signoff supplies it instead.
.include spice/bias.sp

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
xbias vdd 0 nb1 pb1 nb2 pb2 vcm bias

.include benches/fixtures/detector_noise.inc

.control
set num_threads=1
.include benches/measure/detector_noise.inc
.endc
.end
