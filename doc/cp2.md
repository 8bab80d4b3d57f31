# DLL charge pump

The `cp2` cell charges the DLL's control node `vctrl`. It holds 89 sg13_lv devices and three rppd resistors and runs from `vdd`. An UP source of about 200 uA pushes current towards `vctrl` and a DN source pulls the same current from it. Each source is steered by a pair of pass gates, each gate an NMOS beside a PMOS. While its pulse runs, a source is steered to `vctrl`, and otherwise to a dump node `vx`. Both sources flow all the time, so their drain nodes (`pu` and `nd`) stay put and no charge is shared with `vctrl` when a pass gate opens.

The UP source mirrors a reference current, which an rppd from `vdd` sets in an NMOS diode. The DN source is the same reference plus a trim of a quarter of its fingers, whose gate `vt` is set by a servo. A replica of one quarter of each source, with pass gates that stay on, is joined at `vx`. The servo compares `vx` with `vctrl` and moves the trim to make the two equal, so that the replica's UP and DN currents meet at the voltage of `vctrl`. The servo is not stable at every corner. At sf_cold_split it oscillates with both inputs idle, on the schematic and on the drawn cell, and `vx` swings about `vctrl`. At tt it rings for hundreds of ns after a step of `vctrl`. The bench reads the currents in a DC sweep with `vctrl` held, where these dynamics do not show. The main sources then see the same drain voltages as the replica and carry the same currents. The servo's input stage is an NMOS pair beside a PMOS pair, because neither pair alone covers a window from 0.3 V to `vdd` - 0.35 V at 1.08 V. Both pairs are folded into one NMOS mirror whose output is the trim gate, so the stage has no offset from the share of current that each pair carries. MOS capacitors hold `vt` and `vx`.

Each pulse input passes a NAND with `en`, a split into both senses (an inverter beside a pass gate), and three inverters on each sense. A weak latch after the first inverter keeps the two senses aligned. The in-phase sense drives the NMOS of the pass gate to `vctrl` and the PMOS of the gate to `vx`, and the inverted sense drives the other two. The UP and DN drivers and pass gates are the same circuit, so the two pumps switch together. A MOS capacitor on `nd` matches its node to `pu`, whose source device is twice as wide.

While `en` is low the NAND gates steer both sources to `vx`, and a pass gate holds `vctrl` at the tap of an rppd divider at `vdd`/2. The servo keeps running while `en` is low, but at the corners where it rings or oscillates it is not settled when `en` rises.

| port | direction | meaning |
|---|---|---|
| `up`, `dn` | in | pulses from the PFD, active high; each input is a NAND gate of 1 um PMOS and 1.5 um NMOS |
| `en` | in | low steers both sources away from `vctrl` and presets `vctrl` to `vdd`/2 |
| `vctrl` | in/out | the DLL's control node; the idle pump adds about 35 fF to it |
| `vdd`, `vss` | supply | |

## Reference current

The current is set by (`vdd` - V_GS)/R in the reference, so it follows `vdd` and the rppd corner. It is 213 uA at tt and spreads from 157 uA (`ss_hot_low`) to 296 uA (`ff_cold_high`), a ratio of 1.88. The spread is left in on purpose, because the line's Kv is largest at the low-`vdd` corners and smallest at the high ones. With the least Kv that levsize predicts at each corner, Kv times the current stays between 23 and 40 fC/V, so the loop fraction `a` spreads less than either term. By hand, (1.2 V - 0.35 V)/34.9 kOhm times the mirror ratio of 8 gives 195 uA at tt, against 213 uA in the bench.

## Sizes

The sizes are read from the `[cp2]` table of the spec. The sources are drawn in fingers of one size at 0.5 um, and the replica is one quarter of every source and pass gate.

| devices | size |
|---|---|
| reference rppd | 1 um by 134 um |
| NMOS source finger, and the reference diode of 2 fingers | 2.5 um by 0.5 um |
| PMOS source finger | 5 um by 0.5 um |
| UP source | 16 fingers |
| DN source | 12 fingers from the reference and 4 on the trim gate |
| pass gates, each | 7 um NMOS and 7 um PMOS in 4 fingers |
| servo pairs | 1 um NMOS and 2 um PMOS at 2 um length |
| servo loads and mirror | 1 um at 2 um length |
| capacitor on `vt` | PMOS 10 um by 5 um |
| capacitors on `vx` | NMOS and PMOS, each 10 um by 5 um |
| capacitor on `nd` | PMOS 1.5 um by 1.4 um |
| NAND | 1 um PMOS, 1.5 um NMOS |
| split inverter and pass gate | 1 um PMOS, 0.5 um NMOS |
| inverters after the split | 2 and 1 um, 5 and 2.5 um, then 13 um PMOS with 8.5 um NMOS (in phase) or 7.5 um NMOS (inverted) |
| latch | 0.5 um PMOS, 0.25 um NMOS |
| preset divider, each half | rppd 0.5 um by 96 um |

## Testbench

`benches/cp2.sp` holds `vctrl` with an ideal source and drives `up` and `dn` from ideal pulses through two inverters that end in the strength of the PFD's output stage. It prints these figures:

| figure | meaning |
|---|---|
| `mismatch_pct` | the largest \|I_UP - I_DN\| over their mean in a DC sweep of `vctrl` across the window in 10 mV steps, with both inputs held high |
| `iup_ua`, `idn_ua` | both currents with `vctrl` mid-window |
| `skew_ps` | the larger of the rising and falling differences between UP's and DN's delays from the input's half-`vdd` crossing to the current's crossing of half its mid-window value, with 300 ps pulses run one at a time (`skew_rise_ps` and `skew_fall_ps` are UP minus DN) |
| `lock_error_ps` | the largest charge of a 250 ps pulse on both inputs together, over the mean current, at the bottom, middle and top of the window |
| `pulse_min_ps` | the shortest pulse at the source (half-height width) for which UP delivers half of I_UP times that width |
| `lv_over_vdd_v` | the largest voltage across any two terminals of any sg13_lv device, less `vdd`, through every transient |

I_DN is taken as the difference of the sweep with both inputs high and a sweep with only `up` high. With `dn` low the dump node leaves `vctrl`, but the UP current does not depend on it.

## Results on the schematic

The figures below come from `ngspice -b` on `build/fd/benches/cp2.sp` with `build/fd/spice/cp2.sp` of the commit "Add the cp2 cell, its spec table, bench and lv probe marker", after `make views`, one run a corner under the corner's models. The cell is not drawn yet, so `signoff` has not run the bench on an extracted netlist. Each run solves 358 equations. A separate deck with its own netlist of the same sizes (an ideal 20 fF capacitor on `nd` in place of the MOS capacitor, 170 ps pulses) gave every skew within 0.3 ps of the table and of the same sign, except the rising skew at `sf_cold_split` (-1.7 ps there), and a mismatch within 0.3 %.

| corner | `mismatch_pct` | `iup_ua` | `idn_ua` | `skew_rise_ps` | `skew_fall_ps` | `lock_error_ps` | `pulse_min_ps` | `lv_over_vdd_v` | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.19 | 213.3 | 213.3 | 0.35 | -0.79 | 3.7 | 82 | 0.11 | 31 |
| ss_hot_low | 0.20 | 157.5 | 157.4 | 0.27 | -0.71 | 2.7 | 129 | 0.10 | 28 |
| ff_cold_high | 0.19 | 296.0 | 295.9 | -0.30 | -0.63 | 3.6 | 57 | 0.11 | 28 |
| sf_cold_split | 0.29 | 161.1 | 161.0 | -3.98 | -1.03 | 5.0 | 114 | 0.13 | 32 |
| fs_hot_split | 0.19 | 268.5 | 268.5 | 1.49 | -2.75 | 2.6 | 73 | 0.09 | 34 |

The mismatch stays within 0.3 % at every corner. The skew stays within 0.8 ps at tt, `ss_hot_low` and `ff_cold_high`, but reaches 4.0 ps at `sf_cold_split` and 2.7 ps at `fs_hot_split`. A pass gate opens through its device that is referenced to the source's drain node, which is the PMOS for UP and the NMOS for DN, so the split corners move the two apart. The charge error of a joint pulse is within 1.1 ps mid-window but reaches 2.6 to 5.0 ps at the window's ends.

Note that the pump follows no pulse shorter than `pulse_min_ps`, which is 57 to 129 ps, while the PFD's pulses in lock are 43 to 93 ps wide and do not reach `vdd`. The DLL will therefore have a dead zone unless the PFD's reset delay is made longer than `pulse_min_ps` at every corner. The pump's mismatch would allow that, since 0.3 % of 250 ps is under 1 ps. `lv_over_vdd_v` is the overshoot of switching nodes past `vdd` through their gate-drain capacitance, about 0.1 V at every corner, and the bench's own drivers show the same on `up` and `dn`.
