* difference of the drifted and the settled conversion's codes, in LSB
* A code that was never read leaves 10000 LSB, so the figure fails.
let code_diff_lsb = 10000
let code_diff_lsb = abs(code_drifted - code_settled)
