* fine-to-coarse ratio error against 1/32, worse polarity, in %
* Inputs: the window averages coarse_p, fine_n, coarse_n and fine_p. A conversion
* ramps coarse in one polarity and fine in the other, so each fine current is held
* against the coarse current of the opposite sign. A fine current of the wrong sign
* reads near 200%, and a missing average 1000%.
let err_a = 1000
let err_b = 1000
let err_a = 100*abs(32*fine_p/(-coarse_n) - 1)
let err_b = 100*abs(32*fine_n/(-coarse_p) - 1)
let err_pct = (err_a + err_b + abs(err_a - err_b))/2
