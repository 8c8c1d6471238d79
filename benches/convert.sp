tidslope convert: back-to-back conversions of 0, -0.5 and +0.5 V on transistors
.include spice/integrator.sp
.include spice/tidslope.sp

* inputs of the three conversions, common-mode offset from vcm
.param x1=0 x2=-0.5 x3=0.5 cm_offset=0
.include benches/fixtures/conversions.inc
.end
