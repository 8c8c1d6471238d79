* Tian's return ratio from two ac runs of a loop broken by a series voltage probe
* and a shunt current probe
* Run 1 drives the voltage probe and is the plot named by $tian_run1; run 2 drives
* the current probe and is the current plot. In each, a is the current through the
* voltage probe toward the load and b the load-side voltage.
let tloop = 0
let tloop = -1/(1 - 1/(-2*({$tian_run1}.a*b - {$tian_run1}.b*a) + {$tian_run1}.b - a))
