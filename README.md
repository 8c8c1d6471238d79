# tidslope

tidslope is a 10-bit differential triple-slope integrating ADC for the sensor inputs of a microcontroller, on IHP SG13G2 thin-oxide devices. It runs from 1.08 to 1.32 V between 0 and 70 C and converts in at most 104 clocks of 2 MHz. A fully differential RC integrator takes the input for 32 clocks, a coarse reference current Itop removes the charge in whole clocks, and a current of Itop/32 measures what the last coarse clock overshot. One zero-crossing detector ends both ramps and a state machine counts, so the linearity rests on the integrator and on the 1/32 ratio of an R-2R divider rather than on capacitor matching.

```
 inp --[inres]-- sump --+---------+                         vcm (bias)
        |               |  [ota]  |-- outp --+--[zcd]-- zcd --+
 inn --[inres]-- sumn --+ [cmfb]  |-- outn --+                 |
        |        cint (2 x 40 pF) across, auto-zero caps at the gates
  [cmcancel] --> sump / sumn during Integrate                   |
 iref --[refdiv]--> sump / sumn / vcm  <-- steering --[ctrl]<--+-- clk, rst_n, start
 [bias] --> ota, cmfb, zcd, cmcancel, vcm                ctrl --> code[10:0], done, ovr
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads; nothing is drawn yet) and names the run that made it. The binding limits are the specification's; `signoff/pending` lists every row that is not met yet and every part not built.

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, common mode vdd/2 +- 0.1 V, +-0.5 V differential |
| iref | analog in | 1.0 uA reference current, flowing into the pin |
| clk | in | 2 MHz conversion clock (4 MHz tested) |
| rst_n | in | asynchronous reset, active low |
| start | in | sampled on the rising clock edge; held high, conversions follow back to back |
| code[10:0] | out | signed result, two's complement, LSB = Vfs/1024 with Vfs about 0.8 V |
| done | out | high for one clock when code is valid |
| ovr | out | over-range: no detector flip by the 33rd coarse edge or a magnitude above 1023; code is clamped |

## Conversion

| Phase | Clocks | What happens |
|---|---|---|
| Idle | any | Auto-zero configuration held (summing nodes at vcm, OTA closed on itself), CMFB phases running |
| Auto-zero | 2 | From the edge that samples start. The gate-side switches open on the falling edge inside the second clock, the summing-node switches at its end |
| Integrate | 32 | Input resistors on inp and inn, canceller on. The detector's level at the closing edge is the sign |
| Coarse | up to 33 | Itop against the sign until the first edge that finds the detector flipped |
| Fine | up to 36 | Itop/32 the other way until the first edge that finds it flipped back |
| Done | 1 | code and ovr latched, done high, Cint cleared |

The magnitude is 32 Nc - Nf. Negative codes are shifted down by k (`NEG_SHIFT`, 1 for a fine detector delay under 60 ns), which removes the fold of the transfer at zero. A conversion ends within 2 + 32 + 33 + 36 + 1 = 104 clocks. After a reset the state machine clears Cint for one clock and then waits 32 idle clocks before it takes a start, so the common-mode loop has settled.

## Tools

The project needs these tools on the machine, and `.ci/run` checks for each:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `signoff run` runs every bench at every corner and holds each figure to its row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | Circuit simulation; the state machine runs inside it through d_cosim |
| Icarus Verilog 13 | Compiles the state machine for d_cosim |
| IHP SG13G2 PDK under `$PDK_ROOT` | Devices, models and the sg13g2 standard cells |
| Python 3, make | Bench post-processing and its tests, the build |

## Use

Run one conversion bench at the typical corner (three conversions, about five minutes):

    make convert-typ

Run the tests, which CI runs through `.ci/run` (the measurement scripts' unit tests, then `signoff run` whole on every configuration in `signoff/`):

    make test

Make targets outside CI: `make sweeps` runs conversions at input common mode vcm - 0.1 V and vcm + 0.1 V, 0.3 LSB either side of zero and one LSB inside each end of the range, at typical. Their results are kept in `doc/sweeps.md`.

## Files

| Folder | Holds |
|---|---|
| spice/ | One subcircuit a block, sizes explained beside the devices; tidslope.sp is the top level |
| benches/ | ngspice decks and their post-processing |
| rtl/ | The state machine and its d_cosim wrapper |
| signoff/ | tidslope.toml, the locked limits copy and the pending list |
| doc/ | Design review table, design failure notes, sweep record |
| tests/ | Unit tests of the measurement scripts, planted faults |
