# VCDL plan

This plan replaces the VCDL of the first plan (four single CML stages, each with a cap bank and its own tuning element). It answers second-review case 1, which holds: a single-pole CML stage lags at most a quarter period (200 ps at 1.25 GHz), and four stages reach only about 640 ps at tt before the swing collapses (seven chains of four stages with 0 to 300 fF per output, 10 cycles at tt). It keeps R1, R6 and R7 of the first review.

## Line

The line is four `vcdl_stage` cells, each two `cml_stage` cells in cascade, and a phase interpolator `vcdl_mix` at the end. The mixer blends the output of stage 3 (early) with the output of stage 4 (late), which lie about 200 ps (90 degrees) apart at tt. A `cml_stage` after the mixer restores the swing, which falls at high codes, before the converter.

    line delay = D(stages 1 to 3) + d(mix) + w' * D(stage 4) + d(buffer)

where w' is the phase weight of the late input. It follows the current split w of the steering pair through a blend of two hard-switched edges in the mixer's pole, because the mixer's pairs switch fully. The split is set by `vctrl`, and the delay falls as `vctrl` rises.

| cell | domain | devices | first cut |
|---|---|---|---|
| `cml_stage` | vcc | npn13G2 pair, rppd loads, hv NMOS tail with rppd degeneration | 0.2 mA, 0.38 V swing at tt (built) |
| `cap_bank` | vcc | a fixed cap_cmim from the output to vss, and for each of the four bits one square cap_cmim from the output to the drain of a single-finger hv NMOS switch | fixed cap for 80 ps a cell at code 0, bit 0 for a code step of 0.26 of the continuous range, binary weights by area and perimeter |
| `vcdl_stage` | vcc | two `cml_stage`, a `cap_bank` on each output of each cell | about 200 ps at tt with code 0 |
| `vcdl_mix` | vcc | two npn13G2 pairs on shared rppd loads; their emitters go to the two drains of an hv NMOS steering pair with rppd source degeneration and one hv NMOS tail; a `cap_bank` on each output | 0.2 mA, same swing as `cml_stage` |
| `vctrl_shift` | both | two hv PMOS source followers (gates at `vctrl` and at `vref`), each fed from vcc by an hv PMOS source through an rppd that adds a fixed shift; `vref` from an rppd divider of `vdd`; the hv PMOS bias from a mirror of `vbn` | shift 1.43 to 1.57 V, so the steering NMOS keep their 1.1 to 1.2 V of V_GS with the tail in saturation |
| `code_shift` | both | an npn13G2 diode that hangs the rail `vrail` one Vbe below `vcc`, with an hv NMOS bleed and a cap_cmim; for each code bit, an lv inverter on `vdd`, a cross-coupled hv PMOS latch with hv NMOS pull-downs and three inverters on `vrail` | 25 to 90 uA in the bleed |
| `vcdl` | both | four `vcdl_stage`, `vcdl_mix`, `vctrl_shift` and a `cml_stage` that restores the swing, with the switch gates `g0` to `g3` as ports | |

The code is level-shifted once for the line, in `code_shift`, rather than in each bank. The banks then take `g0` to `g3` at 0 V or `vrail`, which turns each hv NMOS switch fully on and keeps the switches small. `code_shift` is placed at the discriminator's top level (`fd`) and drives the line's `g0` to `g3` ports, because it cannot write a bit within one input cycle and its extracted netlist would nearly double the matrix of the `vcdl` testbench.

## Tuning

The two followers of `vctrl_shift` move the core-domain `vctrl` (0.3 V to `vdd` - 0.35 V) and `vref` up into the RF domain by the same shift, so their difference is exactly `vctrl` - `vref`. `vref` sits at 0.45 `vdd`, a little below the middle of the window, because the interpolator's Kv spread was 3.19 at `sf_cold_split` with `vref` at the middle (0.479 `vdd`). The degenerated NMOS pair in the mixer turns that difference into a linear split of the mixer's tail current, which sets w. The sum of the two currents is fixed, so the mixer's swing does not move with `vctrl`.

The mixer's pairs switch fully, so the blend does not follow the atan law of two sine waves, and its slope varies more across the window. The degenerated steering and the offset `vref` keep the largest `Kv` within 1.6 to 2.4 times the smallest at each corner over codes 0, 8 and 15 (levsize's prediction), inside the factor of 3 of R7. No element is driven by an hv NMOS gate at core level, because the followers are hv PMOS.

## Range

At tt one cell gives about 80 ps with its banks at code 0 and 125 ps at code 15. The slowest corner is about 1.2 times tt and the fastest about 0.83 times, from the `cml_stage` runs at `ss_hot_low` and `ff_cold_high`. The line must reach 0.8 ns with a code step of margin on both sides at every corner (R1), so at tt it must reach at most about 645 ps at code 0 with `vctrl` at the top of its window, and at least about 995 ps at code 15 with `vctrl` at the bottom. Six cells before the mixer, the mixer and a weighted stage 4 give about 610 ps to 1,025 ps at tt. The continuous range is half the spacing of the mixer's inputs, about 100 ps at tt, against a code step of about 25 to 30 ps, so neighbouring codes overlap by more than half the continuous range (R6).

## Cap bank

Each bank is a fixed cap_cmim and one square cap_cmim a bit, each bit behind its own single-finger hv NMOS switch. Bit 0 is sized for the code step. Bit k is the square on the 5 nm grid whose capacitance, by the kit's area and perimeter model, is nearest to 2^k times that of bit 0. One square has less edge than the units it replaces, so it is drawn a little larger than their area alone would give. A bit's switch is 2^k times `switch_width_um` wide at L = 0.6 um, the rated length for an hv gate that can see `vcc`. The kit table holds the drain capacitance of off single-finger switches of 1 um and 8 um at that length, and the sizing interpolates in width between them.

| bit | cap_cmim side | switch W / L |
|---|---|---|
| fixed | 4.135 um | none |
| 0 | 1.620 um | 1 um / 0.6 um |
| 1 | 2.315 um | 2 um / 0.6 um |
| 2 | 3.290 um | 4 um / 0.6 um |
| 3 | 4.675 um | 8 um / 0.6 um |

The switches lie on their side in one row over the vss rail, with each bit's cap above its switch's drain and the fixed cap at the end of the row. One TopMetal1 band along the caps' centre line joins the top plates to the `out` landing. The bank measures 26.7 by 9.7 um.

The switch gates will be driven from a rail about 0.6 to 0.8 V below `vcc`, which raises the on-resistance of each switch and hides part of its cap from the output. This was checked on the schematic line with the `vcdl` bench cut to codes 0 and 15 and the code shifter replaced by ideal sources at `vcc` and at `vcc` - 0.8 V. Code 0 did not move, and code 15 came out shorter by 21 ps at `ss_hot_low`, 16 ps at `fs_hot_split`, 7 ps at tt and 2 ps at `ff_cold_high`. The loss is largest at the slow corners, where the long side of the reach has the most margin, and about 2 ps where the line is fastest. `switch_width_um` therefore stays at 1 um, because a wider switch would add drain capacitance to every off bit and lengthen code 0.

The extracted `vcdl` line with these banks has 1,855 circuit equations, against 3,439 with 15 equal units a bank and a finger a unit in each switch. The `vcdl` bench was run on it through `signoff sim` at commit 2595434, with the code shifter still driving the gates at `vcc`. Every row is met at every corner. The reach margin at `ff_cold_high` fell from 74.2 ps to 45.7 ps, because code 15 there came out at 875 ps. The sizing predicted only 7.5 ps of that loss (a smaller fixed cap against the larger drains of the off switches), so most of it comes from the extracted layout.

| corner | reach margin (ps) | code step over range | Kv ratio | CPU-s |
|---|---|---|---|---|
| tt | 171.3 | 0.323 | 1.797 | 171 |
| ss_hot_low | 109.7 | 0.314 | 2.157 | 183 |
| ff_cold_high | 45.7 | 0.323 | 1.567 | 241 |
| sf_cold_split | 137.0 | 0.410 | 2.508 | 235 |
| fs_hot_split | 214.8 | 0.268 | 1.831 | 171 |
| worst, this line | 45.7 | 0.410 | 2.508 | 1,000 in all |
| worst, previous line | 74.2 | 0.427 | 2.470 | 2,079 in all |

## Power

Ten CML tails of 0.2 mA (eight cells, the mixer and the restoring stage), the bias reference of 0.19 mA and about 0.1 mA in `vctrl_shift` draw about 2.3 mA from `vcc`, about 7.5 mW at 3.3 V. The divider of `vref` draws 46 uA from `vdd`. `code_shift` draws 25 to 90 uA from `vcc` in its bleed.

## Headroom at ss_hot_low

The mixer stacks an rppd load, an npn13G2 pair, the hv NMOS steering pair with its degeneration and the hv NMOS tail. With `vcc` at 2.97 V the pair's emitters sit about 1.05 V below `vcc` (1.92 V). The steering NMOS need 1.1 to 1.2 V of V_GS, so the shift is set to 1.43 to 1.57 V, which keeps every device at least 0.22 V out of the triode region. The followers of `vctrl_shift` see at most `vcc` across any two terminals.

## V_CE

The mixer's npn13G2 see at most about 1.07 V of V_CE (ff_cold_high, in the exploration runs). No emitter follower is used inside the line.

## Code path

The latches and the switch gates run from `vrail`, which an npn13G2 diode (base and collector on `vcc`, Nx = 10) holds one Vbe below `vcc`. An hv NMOS diode (1 um x 4 um) bleeds the rail to `vss` without needing `vdd`, and a cap_cmim of 40 um x 40 um (about 2.4 pF) supplies the taper's charge during a write while the diode's current rises. The drop is largest when cold and smallest when hot, where `vrail` still gives the switches about 1.8 V of overdrive at ss_hot_low.

Each bit starts with three lv inverters on `vdd`. Two of them drive the gates of the hv NMOS pull-downs (10 um in 2 fingers at 0.45 um, gates at `vdd` levels only), one from the code input and one through the third inverter. Their PMOS are wide (2 um) and their NMOS long and narrow (0.3 um x 0.5 um), so a pull-down turns on fast and off slowly, and each pull-down holds its latch node before the other lets go. A latch node that is released while no latch PMOS holds it is pulled below ground by the pull-down's gate-to-drain capacitance, which put 3.32 V across a latch PMOS in the earlier circuit. The latch is a cross-coupled pair of hv PMOS (1 um x 0.5 um), and three inverters tapered towards the switch gates hold 4 and 2 um, 20 and 8 um, and 100 and 40 um of hv PMOS and NMOS. Their gates see `vrail`, so the PMOS are drawn at 0.5 um and the NMOS at 0.6 um. The kit draws no hv finger wider than 10 um, so the taper's 20, 100 and 40 um devices take 2, 10 and 4 fingers, and extraction writes each finger as an instance of its own.

| Node | Role |
|---|---|
| `ga`, `gd` | gates of the pull-downs on `na` and `nb` |
| `c` | the third inverter, between the code input and `gd` |
| `nb`, `na` | latch |
| `ne`, `nd` | taper |
| `vrail` | rail, inside `code_shift` |

In the layout each shifter holds its NMOS in a row over the `vss` rail and its PMOS in a row above, one column a drain net, joined through a channel of Metal2 tracks. The lv devices sit at the left in a `vdd` well of their own, and the hv PMOS share a well on `vrail` under the thick oxide, which covers the hv devices only. The four shifters stand in a row, and the decap and then the diode, on end with the bleed below it, stand to their right. `vss` runs along the bottom to the left edge and `vcc` leaves at the right edge in Metal1, as the line takes them.

The figures below come from benches/code_write.sp (the testbench named "code_shift testbench for write times, rail drop and device voltages") at branch code-path, commit 120a101, on the schematic netlists of build/fd/spice and, at tt, on the code_shift that sign-off extracted at the same commit. Every bit is loaded with its 18 switch gates (8 um x 0.6 um each for bit 3) and the extracted wiring of its g net (228 fF on g3). All four bits are written at once with 20 ps input edges, after power-up with `vcc` first (code low) and with `vdd` first (code high). Write times run from the input crossing `vdd`/2 to bit 3 within 10 % of its final level. The rail drop is the least of the DC point and both transients once `vcc` has ramped.

| Corner | Netlist | Write up (ps) | Write down (ps) | Least rail drop (V) | Largest hv gate (V) | Largest lv voltage (V) | Latch undershoot (V) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 1238 | 1479 | 0.706 | 2.82 | 1.30 | 0.04 |
| ss_hot_low | schematic | 2021 | 2265 | 0.565 | 2.59 | 1.19 | 0.06 |
| ff_cold_high | schematic | 828 | 1032 | 0.796 | 3.08 | 1.40 | 0.03 |
| sf_cold_split | schematic | 1139 | 1158 | 0.797 | 3.01 | 1.19 | 0.19 |
| fs_hot_split | schematic | 1662 | 2078 | 0.560 | 2.66 | 1.40 | 0.04 |
| tt | extracted | 1102 | 1344 | 0.706 | 2.76 | 1.30 | 0.04 |

The schematic deck solves 447 equations and the extracted one 867. The extracted code_shift alone solves 837 equations at its DC point, and the extracted vcdl 3,931. With `code_shift` moved out of the line, the extracted vcdl solves 3,109 at its DC point at tt, eight of them the branches of its supply and input sources.

The rail holds at least 0.56 V below `vcc` at every corner, and the latch undershoot stays at or below 0.19 V, so no hv gate sees more than 3.08 V. The one-cycle write (800 ps) is missed at every corner. ff_cold_high comes closest, at 828 ps up and 1,032 ps down, and ss_hot_low is slowest, at 2.3 ns. The taper's hv devices set the speed, because their drive on a 2.4 V rail at ss_hot_low is weak, and an ideal rail gained only 10 to 15 % in the schematic study. The lv drivers are pushed 76 to 110 mV beyond `vdd` by the gate-to-drain coupling of the 10 um pull-downs.

The extracted code_shift does not yet give the same figures at every corner. At ss_hot_low and fs_hot_split ngspice finds no DC point, and at ff_cold_high and sf_cold_split it puts `vrail` 6 to 26 mV above `vcc` at DC, so those runs are not valid. Note also that the extraction writes the rail diode as npn13G2 with Nx = 10 only, so the kit's default emitter (0.96 um x 0.12 um) stands in for the drawn 0.9 um x 0.07 um. Changing that alone did not cure either fault.
