known-answer test of noise.inc: the kT/C noise of a 10 kOhm, 1 pF low-pass
* Referred to the input through a gain of one, sqrt(kT/C) is 64.3 uV at 27 C.
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p

.control
noise v(out) vin dec 20 1k 10g
.include benches/measure/noise.inc
echo "vn_uv = $&vn_uv"
echo "gain_db = $&gain_db"
.endc
.end
