* leakage of one polarity into the summing nodes, folded into the worst so far
* Inputs: isp and isn (A), and the variables leak_worst and node_worst (pA), which
* the bench sets to 0 before its first polarity. A missing current reads 1 uA.
let diff_pa = 1e6
let node_pa = 1e6
let diff_pa = abs(isp - isn)*1e12
let node_pa = 1e12*(abs(isp) + abs(isn) + abs(abs(isp) - abs(isn)))/2
if diff_pa > $leak_worst
  set leak_worst = "$&diff_pa"
end
if node_pa > $node_worst
  set node_worst = "$&node_pa"
end
