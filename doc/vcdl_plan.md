# VCDL plan

This plan replaces the VCDL of the first plan (four single CML stages, each with a cap bank and its own tuning element). It answers second-review case 1, which holds: a single-pole CML stage lags at most a quarter period (200 ps at 1.25 GHz), and four stages reach only about 640 ps at tt before the swing collapses (seven chains of four stages with 0 to 300 fF per output, 10 cycles at tt). It keeps R1, R6 and R7 of the first review.

## Line

The line is four `vcdl_stage` cells, each two `cml_stage` cells in cascade, and a phase interpolator `vcdl_mix` at the end. The mixer blends the output of stage 3 (early) with the output of stage 4 (late), which lie about 200 ps (90 degrees) apart at tt. A `cml_stage` after the mixer restores the swing, which falls at high codes, before the converter.

    line delay = D(stages 1 to 3) + d(mix) + w' * D(stage 4) + d(buffer)

where w' is the phase weight of the late input. It follows the current split w of the steering pair through a blend of two hard-switched edges in the mixer's pole, because the mixer's pairs switch fully. The split is set by `vctrl`, and the delay falls as `vctrl` rises.

| cell | domain | devices | first cut |
|---|---|---|---|
| `cml_stage` | vcc | npn13G2 pair, rppd loads, hv NMOS tail with rppd degeneration | 0.2 mA, 0.38 V swing at tt (built) |
| `cap_bank` | vcc | a fixed cap_cmim from the output to vss, and 15 equal cap_cmim units in bits of 1, 2, 4 and 8 from the output to the drains of hv NMOS switches | fixed unit for 80 ps a cell at code 0, unit for a code step of 0.26 of the continuous range, switch gates at vcc levels |
| `vcdl_stage` | vcc | two `cml_stage`, a `cap_bank` on each output of each cell | about 200 ps at tt with code 0 |
| `vcdl_mix` | vcc | two npn13G2 pairs on shared rppd loads; their emitters go to the two drains of an hv NMOS steering pair with rppd source degeneration and one hv NMOS tail; a `cap_bank` on each output | 0.2 mA, same swing as `cml_stage` |
| `vctrl_shift` | both | two hv PMOS source followers (gates at `vctrl` and at `vref`), each fed from vcc by an hv PMOS source through an rppd that adds a fixed shift; `vref` from an rppd divider of `vdd`; the hv PMOS bias from a mirror of `vbn` | shift 1.43 to 1.57 V, so the steering NMOS keep their 1.1 to 1.2 V of V_GS with the tail in saturation |
| `code_shift` | both | an npn13G2 diode that hangs the rail `vrail` one Vbe below `vcc`, with an hv NMOS bleed and a cap_cmim; for each code bit, an lv inverter on `vdd`, a cross-coupled hv PMOS latch with hv NMOS pull-downs and three inverters on `vrail` | 25 to 90 uA in the bleed |
| `vcdl` | both | four `vcdl_stage`, `vcdl_mix`, `vctrl_shift`, `code_shift`, and a `cml_stage` that restores the swing | |

The code is level-shifted once for the line, in `code_shift`, rather than in each bank. The banks then take `code_hv[3:0]` at 0 V or `vrail`, which turns each hv NMOS switch fully on and keeps the switches small.

## Tuning

The two followers of `vctrl_shift` move the core-domain `vctrl` (0.3 V to `vdd` - 0.35 V) and `vref` up into the RF domain by the same shift, so their difference is exactly `vctrl` - `vref`. `vref` sits at 0.45 `vdd`, a little below the middle of the window, because the interpolator's Kv spread was 3.19 at `sf_cold_split` with `vref` at the middle (0.479 `vdd`). The degenerated NMOS pair in the mixer turns that difference into a linear split of the mixer's tail current, which sets w. The sum of the two currents is fixed, so the mixer's swing does not move with `vctrl`.

The mixer's pairs switch fully, so the blend does not follow the atan law of two sine waves, and its slope varies more across the window. The degenerated steering and the offset `vref` keep the largest `Kv` within 1.6 to 2.4 times the smallest at each corner over codes 0, 8 and 15 (levsize's prediction), inside the factor of 3 of R7. No element is driven by an hv NMOS gate at core level, because the followers are hv PMOS.

## Range

At tt one cell gives about 80 ps with its banks at code 0 and 125 ps at code 15. The slowest corner is about 1.2 times tt and the fastest about 0.83 times, from the `cml_stage` runs at `ss_hot_low` and `ff_cold_high`. The line must reach 0.8 ns with a code step of margin on both sides at every corner (R1), so at tt it must reach at most about 645 ps at code 0 with `vctrl` at the top of its window, and at least about 995 ps at code 15 with `vctrl` at the bottom. Six cells before the mixer, the mixer and a weighted stage 4 give about 610 ps to 1,025 ps at tt. The continuous range is half the spacing of the mixer's inputs, about 100 ps at tt, against a code step of about 25 to 30 ps, so neighbouring codes overlap by more than half the continuous range (R6).

## Power

Ten CML tails of 0.2 mA (eight cells, the mixer and the restoring stage), the bias reference of 0.19 mA and about 0.1 mA in `vctrl_shift` draw about 2.3 mA from `vcc`, about 7.5 mW at 3.3 V. The divider of `vref` draws 46 uA from `vdd`. `code_shift` draws 25 to 90 uA from `vcc` in its bleed.

## Headroom at ss_hot_low

The mixer stacks an rppd load, an npn13G2 pair, the hv NMOS steering pair with its degeneration and the hv NMOS tail. With `vcc` at 2.97 V the pair's emitters sit about 1.05 V below `vcc` (1.92 V). The steering NMOS need 1.1 to 1.2 V of V_GS, so the shift is set to 1.43 to 1.57 V, which keeps every device at least 0.22 V out of the triode region. The followers of `vctrl_shift` see at most `vcc` across any two terminals.

## V_CE

The mixer's npn13G2 see at most about 1.07 V of V_CE (ff_cold_high, in the exploration runs). No emitter follower is used inside the line.

## Code path

The latches and the switch gates run from `vrail`, which an npn13G2 diode (base and collector on `vcc`, Nx = 10) holds one Vbe below `vcc`. An hv NMOS diode (1 um x 4 um) bleeds the rail to `vss` without needing `vdd`, and a cap_cmim of 60 um x 60 um (5.4 pF) supplies the buffers' charge during a write while the diode's current rises. The drop is largest when cold, so `vrail` stays at or below 2.84 V at 3.63 V, and it is smallest when hot, where `vrail` still gives the switches about 1.8 V of overdrive at ss_hot_low.

Each bit is an lv inverter (2 um and 1 um) that drives the hv NMOS pull-downs (20 um in 4 fingers at 0.45 um, gates at `vdd` levels only), a cross-coupled hv PMOS latch (4 um x 0.5 um) and three inverters tapered towards the switch gates. The inverters hold 4 and 2 um, 30 and 12 um, and 100 and 40 um of hv PMOS and NMOS. Their gates see `vrail`, so the PMOS are drawn at 0.5 um and the NMOS at 0.6 um. The internal nodes are `nb` and `na` (latch), `ne` and `nd` (taper) and `vrail` (rail).

The figures below come from benches/code_write.sp (the testbench named "code_shift testbench for write times, rail drop and device voltages") on the schematic netlists of build/fd/spice at branch code-path, commit fdd607c. Every bit is loaded with its 18 switch gates (16 um x 0.6 um for bit 3) and the extracted wiring of its g net (228 fF on g3). All four bits are written at once with 20 ps input edges, after power-up with `vcc` first (code low) and with `vdd` first (code high). Write times run from the input crossing `vdd`/2 to bit 3 within 10 % of its final level. The rail drop is the least of the DC point and both transients once `vcc` has ramped.

| Corner | Write up (ps) | Write down (ps) | Least rail drop (V) | Largest hv gate (V) | Largest lv voltage (V) | Latch undershoot (V) |
|---|---|---|---|---|---|---|
| tt | 1187 | 1295 | 0.705 | 3.06 | 1.27 | 0.48 |
| ss_hot_low | 1977 | 2154 | 0.564 | 2.81 | 1.15 | 0.42 |
| ff_cold_high | 793 | 859 | 0.795 | 3.32 | 1.37 | 0.52 |
| sf_cold_split | 1208 | 1545 | 0.796 | 3.25 | 1.15 | 0.45 |
| fs_hot_split | 1632 | 1649 | 0.560 | 2.88 | 1.38 | 0.46 |

The rail holds more than 0.35 V below `vcc` at every corner, in DC, through both power-up orders and through the writes, and no switch gate sees more than the rail. Three targets are not met yet. A write takes up to 2.2 ns at ss_hot_low against one input cycle (800 ps), mostly because the rail sags by about 0.25 V while the diode's current rises to its peak of about 17 mA and then recovers slowly. The latch nodes still undershoot by 0.42 to 0.52 V when a pull-down is released, so the hv gate voltage reaches 3.32 V at ff_cold_high, just over the 3.3 V rating. The lv inverter output is pushed 48 to 71 mV beyond `vdd` by the pull-down's gate-to-drain coupling.
