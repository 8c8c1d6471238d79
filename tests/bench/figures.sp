known-answer test of ratio.inc, leak.inc, code_diff.inc and pick.inc on set values
* The divider's window averages are 2 uA coarse and a fine current 1% high in one
* polarity and 3% low in the other; the leakage is 5 pA and 12 pA in one polarity and
* 8 pA and 1 pA in the other.
r1 a 0 1k
v1 a 0 1

.control
op
let coarse_p = 2u
let coarse_n = -2u
let fine_p = 62.5n*1.01
let fine_n = -62.5n*0.97
.include benches/measure/ratio.inc
echo "ratio_err_pct = $&err_pct"
echo "ratio_err_p_pct = $&err_a"
echo "ratio_err_n_pct = $&err_b"

set leak_worst = 0
set node_worst = 0
let isp = 5p
let isn = -12p
.include benches/measure/leak.inc
let isp = 8p
let isn = 1p
.include benches/measure/leak.inc
echo "leak_pa = $leak_worst"
echo "leak_node_pa = $node_worst"

let code_drifted = 625
let code_settled = 627
.include benches/measure/code_diff.inc
echo "code_diff_lsb = $&code_diff_lsb"

let first = 3
let second = 7
.include benches/measure/pick.inc
echo "larger = $&larger"
echo "smaller = $&smaller"
.endc
.end
