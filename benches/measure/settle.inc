* settling to 1% of each listed signal after a supply ramp
* Inputs: $settle_signals names the vectors, nominal holds their expected
* magnitudes in the same order, tramp is the ramp and window the time after it.
* Each signal is compared with its value at the end. A signal still outside 1% in
* the last 10 us of the window, or one under a tenth of its nominal value (a dead
* core or a missing vector), gives the whole window.
let last = length(time) - 1
let worst = 0
let dead = 0
let k = 0
foreach name $settle_signals
  let signal = 0*time
  let signal = $name
  let final = signal[last]
  if abs(final) lt 0.1*nominal[k]
    let dead = 1
  end
  let outside = abs(signal - final) gt 0.01*abs(final)
  let tlast = vecmax(time*outside)
  echo "last_out_$name = $&tlast"
  if tlast gt worst
    let worst = tlast
  end
  let k = k + 1
end
let settle = worst - tramp
if settle lt 0
  let settle = 0
end
if worst gt tramp + window - 10u
  let dead = 1
end
if dead gt 0
  let settle = window
end
let settle_us = settle*1e6
