tidslope convert: back-to-back conversions of 0, -0.5 and +0.5 V on transistors
* Default inputs of the three conversions and the common-mode offset from vcm. They open
* the deck so that the retry script writes them above signoff's header, and --at wins.
.param x1=0 x2=-0.5 x3=0.5 cm_offset=0

.include spice/integrator.sp
.include spice/tidslope.sp
.include benches/fixtures/conversions.inc
.end
