# Conversion sweeps at typical

`make sweeps` runs the convert bench outside CI at the typical corner (tt, 1.2 V, 27 C, 2 MHz) with other inputs, on the schematic. Each run is one `signoff sim` of three back-to-back conversions, the first always at 0 V. The codes below are those runs' own output, misses included.

| Run | Inputs (V differential) | Codes | ovr | Longest conversion | Result |
|---|---|---|---|---|---|
| `cm_low`, input common mode vcm - 0.1 V | 0, -0.5, +0.5 | -1, -626, 625 | 0, 0, 0 | 70 clocks | same codes as at vcm |
| `cm_high`, input common mode vcm + 0.1 V | 0, -0.5, +0.5 | -1, -626, 625 | 0, 0, 0 | 70 clocks | same codes as at vcm |
| `zero`, 0.3 LSB either side of zero | 0, -0.00024, +0.00024 | -1, -1, 0 | 0, 0, 0 | 69 clocks | monotonic, no fold at zero |
| `ends`, one LSB inside each end | 0, -0.8169, +0.8169 | -1, -1023, 1022 | 0, 0, 0 | 102 clocks | top codes reached without ovr |

The typical gain is 1251 codes per volt (from -626 and 625 at -0.5 and +0.5 V), so one LSB is 0.80 mV at the input and the full scale is 0.819 V. The ends run puts 0.8169 V in, which is 1022 LSB. The code of -1 at 0 V is the converter's offset at typical, about one LSB, and the zero run shows the transfer stepping from -1 to 0 between -0.24 and +0.24 mV without running backwards.

Not run yet: the crossings of the corners (slow and cold, fast and hot at low supply, passives against transistors) and the common-mode and zero sweeps at slow and fast.

These runs were made before the convert deck's inputs were moved above signoff's header. Until then the deck's own x1, x2, x3 and cm_offset overrode every `--at`, so whether each run converted the inputs it names is not checked; the sweeps were not run again after that repair.
