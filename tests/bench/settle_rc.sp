known-answer test of settle.inc: first-order lags behind a 10 us supply ramp
* A ramp of 10 us through a lag of tau leaves an error of
* (tau/Tr)(1 - exp(-Tr/tau)) exp(-(t - Tr)/tau), which falls to 1% at
* tau ln(100 (tau/Tr)(1 - exp(-Tr/tau))) after the ramp: 5.98 us for 2 us and 2.30 us for 1 us.
vsup sup 0 pwl(0 0 10u 1)
rslow sup slow 2k
cslow slow 0 1n
rfast sup fast 1k
cfast fast 0 1n
.tran 10n 70u 0 20n

.control
run
let tramp = 10u
let window = 60u
let nominal = vector(2)
let nominal[0] = 1
let nominal[1] = 1
let sa = v(slow)
let sb = v(fast)
set settle_signals = ( sa sb )
.include benches/measure/settle.inc
echo "slow_first_us = $&settle_us"
set settle_signals = ( sb sa )
.include benches/measure/settle.inc
echo "slow_last_us = $&settle_us"
set settle_signals = ( sb )
.include benches/measure/settle.inc
echo "fast_only_us = $&settle_us"
let nominal[0] = 100
.include benches/measure/settle.inc
echo "dead_us = $&settle_us"
.endc
.end
