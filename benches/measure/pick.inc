* larger and smaller of first and second, for the benches' worst cases
* A missing input leaves the larger at 1e9 and the smaller at -1e9, which fail any
* maximum and minimum.
let larger = 1e9
let smaller = -1e9
let larger = (first + second + abs(first - second))/2
let smaller = (first + second - abs(first - second))/2
