# VCDL plan

This plan replaces the VCDL of the first plan (four single CML stages, each with a cap bank and its own tuning element). It answers second-review case 1, which holds: a single-pole CML stage lags at most a quarter period (200 ps at 1.25 GHz), and four stages reach only about 640 ps at tt before the swing collapses (seven chains of four stages with 0 to 300 fF per output, 10 cycles at tt). It keeps R1, R6 and R7 of the first review.

## Line

The line is four `vcdl_stage` cells, each two `cml_stage` cells in cascade, and a phase interpolator `vcdl_mix` at the end. The mixer blends the output of stage 3 (early) with the output of stage 4 (late), which lie about 200 ps (90 degrees) apart at tt. Its output is the line's output.

    line delay = D(stages 1 to 3) + d(mix) + w * D(stage 4)

where w is the weight of the late input, set by `vctrl`. The weight runs from about 0.25 at the top of the `vctrl` window to 0.75 at the bottom, so the delay falls as `vctrl` rises.

| cell | domain | devices | first cut |
|---|---|---|---|
| `cml_stage` | vcc | npn13G2 pair, rppd loads, hv NMOS tail with rppd degeneration | 0.2 mA, 0.38 V swing at tt (built) |
| `cap_bank` | vcc | cap_cmim units 1:2:4:8 from one output to the drains of hv NMOS switches, sources at vss | LSB about 5 to 8 fF, switch gates at vcc levels |
| `vcdl_stage` | vcc | two `cml_stage`, a `cap_bank` on each output of each cell | about 200 ps at tt with code 0 |
| `vcdl_mix` | vcc | two npn13G2 pairs on shared rppd loads; their emitters go to the two drains of an hv NMOS steering pair with rppd source degeneration and one hv NMOS tail; a `cap_bank` on each output | 0.2 mA, same swing as `cml_stage` |
| `vctrl_shift` | both | two hv PMOS source followers (gates at `vctrl` and at `vref`), each fed from vcc by an hv PMOS source through an rppd that adds a fixed shift; `vref` from an rppd divider of `vdd`; the hv PMOS bias from a mirror of `vbn` | shift about 1.3 V, so the steering gates sit at 1.6 to 2.1 V |
| `code_shift` | both | for each code bit, an lv inverter on `vdd` and a cross-coupled hv PMOS latch with hv NMOS pull-downs | zero static current |
| `vcdl` | both | four `vcdl_stage`, `vcdl_mix`, `vctrl_shift`, `code_shift` | |

The code is level-shifted once for the line, in `code_shift`, rather than in each bank. The banks then take `code_hv[3:0]` at 0 V or `vcc`, which turns each hv NMOS switch fully on with 1.6 to 2.4 V of overdrive and keeps the switches small.

## Tuning

The two followers of `vctrl_shift` move the core-domain `vctrl` (0.3 V to `vdd` - 0.35 V) and `vref` up into the RF domain by the same shift, so their difference is exactly `vctrl` - `vref`. `vref` sits at the middle of the window (0.479 `vdd`, which is the middle at 1.08, 1.2 and 1.32 V). The degenerated NMOS pair in the mixer turns that difference into a linear split of the mixer's tail current, which sets w. The sum of the two currents is fixed, so the mixer's swing does not move with `vctrl`.

The phase of a blend of two inputs 90 degrees apart is atan(w / (1 - w)), whose slope varies by about 1.25 between w = 0.25 and w = 0.5. The code changes the spacing of the two inputs by the banks of stage 4, by up to about 1.5. So `Kv` varies by about 2 across the window and the codes at one corner, inside the factor of 3 of R7. No element is driven by an hv NMOS gate at core level, because the followers are hv PMOS.

## Range

At tt one cell gives about 80 ps with its banks at code 0 and 125 ps at code 15. The slowest corner is about 1.2 times tt and the fastest about 0.83 times, from the `cml_stage` runs at `ss_hot_low` and `ff_cold_high`. The line must reach 0.8 ns with a code step of margin on both sides at every corner (R1), so at tt it must reach at most about 645 ps at code 0 with `vctrl` at the top of its window, and at least about 995 ps at code 15 with `vctrl` at the bottom. Six cells before the mixer, the mixer and a weighted stage 4 give about 610 ps to 1,025 ps at tt. The continuous range is half the spacing of the mixer's inputs, about 100 ps at tt, against a code step of about 25 to 30 ps, so neighbouring codes overlap by more than half the continuous range (R6).

## Power

Nine CML tails of 0.2 mA, the steering pair's 0.2 mA included in the mixer, and about 0.1 mA in `vctrl_shift` and the bias draw about 1.9 mA from `vcc`, which is 6.3 mW at 3.3 V. `code_shift` draws no static current.

## Headroom at ss_hot_low

The mixer stacks an rppd load, an npn13G2 pair, the hv NMOS steering pair with its degeneration and the hv NMOS tail. With `vcc` at 2.97 V the pair's emitters sit about 1.05 V below `vcc` (1.92 V). The steering gates sit at 1.6 to 2.1 V, their sources about 0.75 V lower, and the degeneration drops up to about 0.3 V, which leaves the tail about 0.55 V of drain voltage. The followers of `vctrl_shift` see at most `vcc` across any two terminals.

## V_CE

The mixer's npn13G2 see the same V_CE as the `cml_stage` pair (at most one Vbe, 0.88 V at -40 C). No emitter follower is used inside the line.
