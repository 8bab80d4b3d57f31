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
| `code_shift` | both | an npn13G2 diode that hangs the rail `vrail` one Vbe below `vcc`, with an hv NMOS bleed and a cap_cmim; for each code bit, three lv inverters on `vdd` that turn the pull-downs on fast and off slowly, a cross-coupled hv PMOS latch with hv NMOS pull-downs, and three inverters on `vrail` | 25 to 90 uA in the bleed; placed at the top level `fd` |
| `vcdl` | both | four `vcdl_stage`, `vcdl_mix`, `vctrl_shift` and a `cml_stage` that restores the swing, with the switch gates `g0` to `g3` as ports | |

The code is level-shifted once for the line, in `code_shift`, rather than in each bank. The banks then take `g0` to `g3` at 0 V or `vrail`, which turns each hv NMOS switch fully on and keeps the switches small. `code_shift` is placed at the discriminator's top level (`fd`) and drives the line's `g0` to `g3` ports, because it cannot write a bit within one input cycle and its extracted netlist would nearly double the matrix of the `vcdl` testbench.

## Tuning

The two followers of `vctrl_shift` move the core-domain `vctrl` (0.3 V to `vdd` - 0.35 V) and `vref` up into the RF domain by the same shift, so their difference is exactly `vctrl` - `vref`. The degenerated NMOS pair in the mixer turns that difference into a split of the mixer's tail current, which sets w. The sum of the two currents is fixed, so the mixer's swing does not move with `vctrl`.

The mixer's pairs switch fully, so the blend does not follow the atan law of two sine waves, and its slope varies more across the window. The window narrows from 0.67 V at `vdd` 1.32 V to 0.43 V at 1.08 V. Too little degeneration spreads Kv over the wide window and too much over the narrow one, so `levsize size` chooses the degeneration for the least worst predicted Kv ratio over every process at both `vdd` and both temperature extremes (20 cases), and fails when any of them breaks R1, R6 or R7. `vref` sits at 0.40 `vdd`, below the middle of the window, where that worst ratio is least in levsize's prediction (2.39 at 0.40 `vdd` against 2.56 at 0.45 `vdd`, with the same fits); with `vref` at the middle the spread was 3.19 at `sf_cold_split` in an earlier line. The degeneration comes out at 3.63 um of rppd, and the sized line's worst predicted ratio is 2.41, at `ss_hot_high`. No element is driven by an hv NMOS gate at core level, because the followers are hv PMOS.

## Range

At tt one cell gives about 80 ps with its banks at code 0 and 125 ps at code 15. The slowest corner is about 1.2 times tt and the fastest about 0.83 times, from the `cml_stage` runs at `ss_hot_low` and `ff_cold_high`. The line must reach 0.8 ns with a code step of margin on both sides at every corner (R1), so at tt it must reach at most about 645 ps at code 0 with `vctrl` at the top of its window, and at least about 995 ps at code 15 with `vctrl` at the bottom. Six cells before the mixer, the mixer and a weighted stage 4 give about 610 ps to 1,025 ps at tt. The continuous range is half the spacing of the mixer's inputs, about 100 ps at tt, against a code step of about 25 to 30 ps, so neighbouring codes overlap by more than half the continuous range (R6).

## Cap bank

Each bank is a fixed cap_cmim and one square cap_cmim a bit, each bit behind its own single-finger hv NMOS switch. Bit 0 is sized for the code step. Bit k is the square on the 5 nm grid whose capacitance, by the kit's area and perimeter model, is nearest to 2^k times that of bit 0. One square has less edge than the units it replaces, so it is drawn a little larger than their area alone would give. A bit's switch is 2^k times `switch_width_um` wide at L = 0.6 um, the rated length for an hv gate that can see `vcc`. The kit table holds the drain capacitance of off single-finger switches of 1 um and 8 um at that length, and the sizing interpolates in width between them.

Every switch drain also carries a clamp, a diode-connected hv NMOS of 0.3 um by 0.45 um to vss. An off drain has no other DC path than its off switch, so while `vcc` ramps up it rises with its stage output through the bit's cap and keeps that charge for far longer than a power-up takes. When that bit is first turned on, its switch pulls the drain to vss and the cap pulls the output down with it. The restoring stage after the mixer carries no bank of its own, so its collectors stay near `vcc` while its emitters follow the mixer's outputs down, and its V_CE rises past the 1.5 V of row 5. The clamp holds every drain within about one threshold of vss after the ramp. It does not conduct under the swing that an off drain sees while the line runs, which is the share of the stage's 0.38 V swing that passes the bit's cap, so an off bit keeps its small capacitance. The kit table measures the clamp's capacitance (about 0.5 fF), and the sizing adds it to every off drain.

| bit | cap_cmim side | switch W / L | clamp W / L |
|---|---|---|---|
| fixed | 4.625 um | none | none |
| 0 | 1.550 um | 1 um / 0.6 um | 0.3 um / 0.45 um |
| 1 | 2.215 um | 2 um / 0.6 um | 0.3 um / 0.45 um |
| 2 | 3.150 um | 4 um / 0.6 um | 0.3 um / 0.45 um |
| 3 | 4.480 um | 8 um / 0.6 um | 0.3 um / 0.45 um |

The switches lie on their side in one row over the vss rail, each with its clamp abutting it on the left, and each bit's cap above its switch's drain. The fixed cap stands at the end of the row. A Metal1 strip joins each clamp's drain and gate to its switch's drain, and the clamp's source drops to the rail beside the switch's. One TopMetal1 band along the caps' centre line joins the top plates to the `out` landing.

The switch gates are driven from a rail 0.56 to 0.80 V below `vcc`, which raises the on-resistance of each switch and hides part of its cap from the output. This was checked on the schematic line with the `vcdl` bench cut to codes 0 and 15 and the gates driven at `vcc` and at `vcc` - 0.8 V. Code 0 did not move, and code 15 came out shorter by 21 ps at `ss_hot_low`, 16 ps at `fs_hot_split`, 7 ps at tt and 2 ps at `ff_cold_high`. The loss is largest at the slow corners, where the long side of the reach has the most margin, so `switch_width_um` stays at 1 um, because a wider switch would add drain capacitance to every off bit and lengthen code 0.

The equations carry 10 fF of wiring on each cell output, from the extracted line with these banks (8.8 to 18.4 fF a node). With the 18 fF of the earlier line, whose banks held 15 units each, the extracted line ran about 10 % faster than predicted, and the reach at `ff_cold_high` with `vdd` at 1.08 V came out at -11 ps.

The extracted `vcdl` line has 2,029 circuit equations in its bench. Every tail is two fingers of 10 um, the widest finger that the kit draws, and every switch and clamp is one finger, because the extraction writes each finger as an instance of its own with seven internal nodes of the PSP model. The 72 clamps add 504 of those equations, and the `vcdl` deck at tt, run alone on one core of the same host, took 461.2 CPU-s with them against 318.7 CPU-s without them (1.45 times). The figures below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 6dd31c7 with an empty HOME, and every row of the line is met at every corner. That host ran the `pfd`, `cp1` and `code_write` benches 3.1 to 4.0 times slower in CPU-s than the host of the CI run of commit 7d51e86.

| corner | reach margin (ps) | code step over range | Kv ratio | largest hv gate (V) | largest V_CE (V) | CPU-s |
|---|---|---|---|---|---|---|
| tt | 166.5 | 0.272 | 1.570 | 2.63 | 1.09 | 619.7 |
| ss_hot_low | 43.8 | 0.251 | 1.682 | 2.30 | 0.97 | 653.4 |
| ff_cold_high | 44.0 | 0.282 | 1.689 | 2.95 | 1.25 | 759.8 |
| sf_cold_split | 135.9 | 0.345 | 1.887 | 2.96 | 1.14 | 750.1 |
| fs_hot_split | 150.9 | 0.224 | 1.878 | 2.30 | 0.98 | 655.8 |
| worst | 43.8 | 0.345 | 1.887 | 2.96 | 1.25 | 3,438.8 in all |

The largest V_CE of this bench, 1.25 V at `ff_cold_high`, is that of the line in steady running and through the code steps of its last run, which the bench drives from ideal gate sources.

## Power

Ten CML tails of 0.2 mA (eight cells, the mixer and the restoring stage), the bias reference of 0.19 mA and about 0.1 mA in `vctrl_shift` draw about 2.3 mA from `vcc`, about 7.5 mW at 3.3 V. The divider of `vref` draws 46 uA from `vdd`. `code_shift` draws 25 to 90 uA from `vcc` in its bleed.

## Headroom at ss_hot_low

The mixer stacks an rppd load, an npn13G2 pair, the hv NMOS steering pair with its degeneration and the hv NMOS tail. With `vcc` at 2.97 V the pair's emitters sit about 1.05 V below `vcc` (1.92 V). The steering NMOS need 1.1 to 1.2 V of V_GS, so the shift is set to 1.43 to 1.57 V, which keeps every device at least 0.22 V out of the triode region. The followers of `vctrl_shift` see at most `vcc` across any two terminals.

## V_CE

The mixer's npn13G2 see at most about 1.07 V of V_CE (ff_cold_high, in the exploration runs). No emitter follower is used inside the line.

The `vcdl_powerup` testbench powers the line up from zero supplies with the extracted `code_shift` on its gates, and then turns on bits that were off through the ramp. In the CI run of commit 6dd31c7 its largest V_CE was 1.08 V at tt, 0.93 V at `ss_hot_low`, 1.15 V at `ff_cold_high`, 1.24 V at `sf_cold_split` and 0.90 V at `fs_hot_split`, with the mixer's clamped drains at 0.04 to 0.98 V just before they were turned on.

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

In the layout each shifter holds its NMOS in a row over the `vss` rail and its PMOS in a row above, one column a drain net, joined through a channel of Metal2 tracks. The lv devices sit at the left in a `vdd` well of their own, and the hv PMOS share a well on `vrail` under the thick oxide, which covers the hv devices only. The four shifters stand in a row, and the decap and then the diode, on end with the bleed below it, stand to their right. `vss` runs along the bottom to the left edge and `vcc` leaves at the right edge in Metal1.

`code_shift` is placed at the discriminator's top level and drives the line's ports `g0` to `g3`, because it cannot write a bit within one input cycle and its 837 extracted equations would nearly double the matrix of the `vcdl` testbench (design review, D1). The `vcdl` testbench drives the gates 0.7 V below `vcc` in its place.

The `code_write` testbench runs on the extracted `code_shift` in sign-off. Each bit is loaded with its 18 switch gates (8 um x 0.6 um each for bit 3) and the extracted wiring of its g net (228 fF on g3). The supplies ramp from zero with `vcc` first (code low) and with `vdd` first (code high), which also keeps ngspice off the rail diode's operating point, where it fails at `ss_hot_low` and `ff_cold_high` on the extracted cell. Then all four bits are written up and down with 20 ps input edges. Write times run from the input crossing `vdd`/2 to bit 3 within 10 % of its final level. The figures below come from the sign-off run of commit 5db5205.

| Corner | Write up (ps) | Write down (ps) | Least rail drop (V) | Largest hv gate (V) | Past `vdd` on an lv device (mV) | Latch undershoot (V) | CPU-s |
|---|---|---|---|---|---|---|---|
| tt | 1,102 | 1,344 | 0.706 | 2.76 | 104 | 0.04 | 27 |
| ss_hot_low | 1,806 | 2,066 | 0.565 | 2.55 | 113 | 0.05 | 28 |
| ff_cold_high | 732 | 936 | 0.796 | 3.01 | 76 | 0.03 | 26 |
| sf_cold_split | 1,031 | 1,052 | 0.797 | 2.96 | 114 | 0.14 | 26 |
| fs_hot_split | 1,466 | 1,890 | 0.561 | 2.60 | 88 | 0.04 | 26 |

The rail holds at least 0.56 V below `vcc` at every corner, and no hv gate sees more than 3.01 V. The one-cycle write (800 ps) is met only for a bit written up at `ff_cold_high`. The taper's hv devices set the speed, because their drive on a 2.4 V rail at `ss_hot_low` is weak, and an ideal rail gained only 10 to 15 % in a schematic study (design review, D1). The lv gate drivers see up to 114 mV past `vdd`, while the bench's 20 ps input edge feeds through their gate-to-drain capacitance. That breaks the rule that every lv device stays within `vdd`, and the stretch row `code_shift_lv_overshoot` prints it.
