* delay from the zero crossing of vdiff to vout crossing vh, after time td
* Inputs: vectors vdiff and vout, and td, vh, tmiss; $edge_in and $edge_out are
* rise or fall. A missing edge leaves tmiss, so the figure fails any sensible bound.
let tin = 0
let tout = tmiss
meas tran tin when vdiff=0 $edge_in=1 td=$&td
meas tran tout when vout=$&vh $edge_out=1 td=$&td
let delay_ns = abs(tout - tin)*1e9
