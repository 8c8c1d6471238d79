* phase margin of the complex loop gain tloop in the current plot
* Read at the last downward unity crossing. A loop that never crosses unity gain
* reads fcross = 0 and margin = 0, and a missing tloop also reads 0 dB, so the
* gain and margin rows fail both.
let gain0_db = 0
let fcross = 0
let margin = 0
let tdb = 0
let tph = 0
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let gain0_db = tdb[0]
let npoints = length(tdb)
let j = 0
while j < npoints - 1
  if tdb[j] >= 0
    if tdb[j+1] < 0
      let u = tdb[j]/(tdb[j] - tdb[j+1])
      let fcross = real(frequency[j]) + u*(real(frequency[j+1]) - real(frequency[j]))
      let margin = 180 + tph[j] + u*(tph[j+1] - tph[j])
    end
  end
  let j = j + 1
end
