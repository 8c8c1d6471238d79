* input-referred rms noise of the noise analysis just run, in uV
* The output noise integrated over the sweep is divided by the gain at its first
* point, which must lie in the flat band. Leaves the spectrum plot current.
set noise_total = "$&onoise_total"
setplot previous
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
let vn_uv = $noise_total/gain*1e6
let gain_db = 20*log10(gain)
