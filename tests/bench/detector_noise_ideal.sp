known-answer test of detector_noise.inc: an ideal detector with a known offset, gain and noise
* The preamp is a noiseless saturating gain of 100 (40 dB) with an input offset of
* 137 uV, vsat*tanh(gain*(vd - vos)/vsat), behind which 10 kOhm and 1 pF make o3. The
* comparator crosses mid-rail where o3 crosses zero, so the balance point is vmid + vos
* and the gain there is exactly 100. At 27 C the noise at o3 from 1 kHz to 10 GHz is
* sqrt(kT/C) = 64.3 uV (less 0.05% for the band's ends), 0.643 uV at the input.
.param vdd=1.2
.param vc={vdd/2}
.param vos=137u
.param gain=100
.param vsat=0.3

vp srcp 0 dc {vc} ac 1
vn srcn 0 dc {vc}

.subckt idealzcd inp inn o
bpre a 0 v = vsat*tanh(gain*(v(inp) - v(inn) - vos)/vsat)
rpre a o3 10k
cpre o3 0 1p
bcmp o 0 v = vdd/2 + 0.5*tanh(1e4*v(o3))
.ends

xdut srcp srcn det idealzcd
rload det 0 1meg
.csparam vh={vdd/2}
.csparam vmid={vc}

.control
set num_threads=1
.include benches/measure/detector_noise.inc
.endc
.end
