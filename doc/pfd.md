# Phase-frequency detector

The `pfd` cell is the tri-state phase-frequency detector that drives CP1 and CP2. It is built from 36 sg13_lv devices at the shortest length and runs from `vdd`. Each input clocks a dynamic resettable flop, UP on the rising edge of `ref` and DN on the rising edge of `fb`, the delayed clock. UP is asserted while the reference edge leads. When both flops have fired, a reset gate raises `rst`, which clears both flops. Each output is a NOR of its flop node and `rst`, so the pulse ends one gate after the reset rises and does not wait for the flop to clear.

| port | direction | meaning |
|---|---|---|
| `ref` | in | reference clock |
| `fb` | in | delayed clock from the VCDL |
| `en` | in | low holds the detector in reset |
| `up`, `dn` | out | pulses to the charge pumps |
| `vdd`, `vss` | supply | |

## Reset and release

While `en` is low, the release flop holds `rst` high and both outputs low. `en` is sampled while `ref` is high and passed on the falling edge of `ref`, so the reset is asserted and released on that edge. The reference must run for the hold to act, because the flops are dynamic. After the release the first comparison should be the delayed edge k against reference edge k+1 for any line delay between 0.5 and 1.5 periods (design review, S2).

## Sizes

The widths are read from the `[pfd]` table of the spec. Every length is 0.13 um.

| devices | width (um) |
|---|---|
| flop arming PMOS, series pair gated by the clock and `rst` | 1 |
| flop arming NMOS on `rst` | 1 |
| flop evaluate PMOS and the series NMOS pair | 2 |
| output NOR, series PMOS pair | 2 |
| output NOR, NMOS on the flop node and on `rst` | 0.5 and 1 |
| reset gate, series PMOS pair | 4 |
| reset gate, NMOS | 0.5 (1 for the release input) |
| release flop and clock inverter | 0.5 (1 for its PMOS on the falling-edge path) |

## Results on the schematic

You can run `benches/pfd.sp` on the schematic with levsize's own runner. Each output is loaded by one inverter of 1 um and 0.5 um. The figures below come from `ngspice -b` on `benches/pfd.sp` with the schematic of the commit "Add the pfd cell, its spec, t_rst model, bench and proof tests" under the corner's lv models, one run a corner. The cell is not drawn yet, so `signoff` has not run the bench on an extracted netlist.

| corner | `t_rst_ps` | UP peak (V) | `first_sense_errors` of 12 | CPU-s |
|---|---|---|---|---|
| tt | 61.9 | 0.93 | 3 | 32 |
| ss_hot_low | 92.7 | 0.83 | 6 | 32 |
| ff_cold_high | 43.3 | 1.02 | 3 | 31 |
| sf_cold_split | 77.9 | 0.87 | 3 | 34 |
| fs_hot_split | 54.5 | 0.97 | 3 | 32 |

Every wrong first pulse is at a lag of 0.6 periods, and at `ss_hot_low` also at 0.9 periods.

Note that `t_rst` misses the 60 ps at tt and the 90 ps at `ss_hot_low` by 2 to 3 ps with this load, and the pulses in lock do not reach `vdd`. The release is also too slow. With the delayed clock at 0.6 periods the delayed edge arrives 80 ps after the falling edge of `ref`, and the reset is released about 130 ps after that edge, so the DN flop misses edge k and the first pulse is UP. The first-sense count is therefore not zero at any corner.
