tidslope agree: back-to-back conversions of the model agreement row's inputs on transistors
* -0.5 and +0.5 V, and zero set 1.5 mV off so that its sign is clean on both sides.
* Defaults above the includes, which the retry script writes above signoff's header.
.param x1=0.0015 x2=-0.5 x3=0.5 cm_offset=0

.include spice/integrator.sp
.include spice/tidslope.sp
.include benches/fixtures/conversions.inc
.end
