tidslope agree: back-to-back conversions near zero and near both ends on transistors
.include spice/integrator.sp
.include spice/tidslope.sp

* inputs other than convert's, common-mode offset from vcm
* The ends stay at 0.6 V, inside the 0.72 V full scale of the slow corner and the OTA's swing there.
.param x1=0.0015 x2=-0.6 x3=0.6 cm_offset=0
.include benches/fixtures/conversions.inc
.end
