* tidslope top level
.subckt tidslope vdd vss inp inn iref clk rst_n start done ovr
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* analog blocks
xbias vdd vss nb1 pb1 nb2 pb2 vcm bias
xinres vdd vss inp inn vcm sump sumn int intb inres
xcancel vdd vss inp inn vcm sump sumn int intb nb1 cmcancel
xref vdd vss iref sump sumn vcm rp rpb rn rnb rz rzb tp tpb tn tnb tz tzb refdiv
xint vdd vss sump sumn outp outn vcm nb1 pb1 clr clrb azs azsb azg azgb ph1 ph1b ph2 ph2b integrator
xzcd vdd vss outp outn zcd nb2 zcd

* input pads to the logic
* Single buffers: each pin sees one cell input, and the bridge behind it only a threshold.
xbclk clkb clk vdd vss sg13g2_buf_2
xbrst rstb rst_n vdd vss sg13g2_buf_1
xbstart startb start vdd vss sg13g2_buf_1

* state machine, run by Icarus through d_cosim
ain [zcd startb rstb clkb] [d_zcd d_start d_rst d_clk] tidslope_in
actrl [d_zcd d_start d_rst d_clk] [d_ovr d_done d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_tz d_tn d_tp d_rz d_rn d_rp d_ph2 d_ph1 d_int d_azg d_azs d_clr] tidslope_ctrl
aout [d_ovr d_done d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_tz d_tn d_tp d_rz d_rn d_rp d_ph2 d_ph1 d_int d_azg d_azs d_clr]
+ [ovr done code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ l_tz l_tn l_tp l_rz l_rn l_rp l_ph2 l_ph1 l_int l_azg l_azs l_clr] tidslope_out
* One threshold at mid-rail, so a slow detector edge never reaches the logic as unknown.
.model tidslope_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model tidslope_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model tidslope_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tidslope_ctrl.vvp"]

* switch drivers, a buffer and an inverter for each line
* Size 2 cells: the busiest lines (rp, rn, rz and their complements) carry ten 30 um gates,
* roughly 1 pF with the wire, which a size 2 cell swings in a few ns, short against the half clock.
xdclr clr l_clr vdd vss sg13g2_buf_2
xdclrb clrb l_clr vdd vss sg13g2_inv_2
xdazs azs l_azs vdd vss sg13g2_buf_2
xdazsb azsb l_azs vdd vss sg13g2_inv_2
xdazg azg l_azg vdd vss sg13g2_buf_2
xdazgb azgb l_azg vdd vss sg13g2_inv_2
xdint int l_int vdd vss sg13g2_buf_2
xdintb intb l_int vdd vss sg13g2_inv_2
xdph1 ph1 l_ph1 vdd vss sg13g2_buf_2
xdph1b ph1b l_ph1 vdd vss sg13g2_inv_2
xdph2 ph2 l_ph2 vdd vss sg13g2_buf_2
xdph2b ph2b l_ph2 vdd vss sg13g2_inv_2
xdrp rp l_rp vdd vss sg13g2_buf_2
xdrpb rpb l_rp vdd vss sg13g2_inv_2
xdrn rn l_rn vdd vss sg13g2_buf_2
xdrnb rnb l_rn vdd vss sg13g2_inv_2
xdrz rz l_rz vdd vss sg13g2_buf_2
xdrzb rzb l_rz vdd vss sg13g2_inv_2
xdtp tp l_tp vdd vss sg13g2_buf_2
xdtpb tpb l_tp vdd vss sg13g2_inv_2
xdtn tn l_tn vdd vss sg13g2_buf_2
xdtnb tnb l_tn vdd vss sg13g2_inv_2
xdtz tz l_tz vdd vss sg13g2_buf_2
xdtzb tzb l_tz vdd vss sg13g2_inv_2

* wire loads between the blocks
* Estimates at about 0.1 fF per um of routing: 300 to 600 um for the summing and output
* nodes, 1.5 mm for vcm, which reaches every block, and 150 to 300 um for control lines.
xwsump sump vss cparasitic c=60f
xwsumn sumn vss cparasitic c=60f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
xwvcm vcm vss cparasitic c=150f
xwzcd zcd vss cparasitic c=10f
xwnb1 nb1 vss cparasitic c=60f
xwpb1 pb1 vss cparasitic c=60f
xwnb2 nb2 vss cparasitic c=30f
xwpb2 pb2 vss cparasitic c=30f
xwclr clr vss cparasitic c=20f
xwclrb clrb vss cparasitic c=20f
xwazs azs vss cparasitic c=20f
xwazsb azsb vss cparasitic c=20f
xwazg azg vss cparasitic c=20f
xwazgb azgb vss cparasitic c=20f
xwint int vss cparasitic c=30f
xwintb intb vss cparasitic c=30f
xwph1 ph1 vss cparasitic c=20f
xwph1b ph1b vss cparasitic c=20f
xwph2 ph2 vss cparasitic c=20f
xwph2b ph2b vss cparasitic c=20f
xwrp rp vss cparasitic c=30f
xwrpb rpb vss cparasitic c=30f
xwrn rn vss cparasitic c=30f
xwrnb rnb vss cparasitic c=30f
xwrz rz vss cparasitic c=30f
xwrzb rzb vss cparasitic c=30f
xwtp tp vss cparasitic c=15f
xwtpb tpb vss cparasitic c=15f
xwtn tn vss cparasitic c=15f
xwtnb tnb vss cparasitic c=15f
xwtz tz vss cparasitic c=15f
xwtzb tzb vss cparasitic c=15f
.ends tidslope
