# Phase-frequency detector

The `pfd` cell is the tri-state phase-frequency detector that drives CP1 and CP2. It is built from 73 sg13_lv devices at the shortest length and runs from `vdd`. Each input clocks a dynamic resettable flop, UP on the rising edge of `ref` and DN on the rising edge of `fb`, the delayed clock. A weak PMOS gated by each output holds its flop node high while the node floats, because the wiring couples clock edges into it. UP is asserted while the reference edge leads. On the drawn cell that sense holds near lock only. At the slow corners a reset and re-arm take about one period, so an edge that follows too soon is lost, away from lock the wider pulse can be the wrong one, and at ss_hot_low only every second cycle fires in lock. With CP1 and CP2 attached, the pulses do not reach `vdd`/2 near lock, so the detector has a dead zone there. When both flops have fired, a reset gate raises `rst`. The outputs are NORs of their flop nodes and `rst`, so each pulse ends one gate after `rst` rises. A buffered copy of `rst` (`rst2`) clears the flops, which keeps the load on `rst` to the two output gates and the buffer.

| port | direction | meaning |
|---|---|---|
| `ref` | in | reference clock |
| `fb` | in | delayed clock from the VCDL |
| `en` | in | low holds the detector |
| `up`, `dn` | out | pulses to the charge pumps |
| `vdd`, `vss` | supply | |

## Hold and release

`en` passes through three static latches clocked by `ref` (open while `ref` is low, high and low again), so it is resolved over a full period before it acts. The last latch drives `ens`, which enables the evaluating stack of both flops. `ens` rises through two series PMOS, one of them gated by `ref` itself, so the flops are released one gate after the falling edge of `ref`.

While the detector is held, an NMOS stack empties each flop's arm whenever its clock and `ref` are both high. A delayed edge that arrives before the release, while `ref` is still high, therefore never counts, and the arm charges again once that clock falls. After the release the first comparison is the delayed edge k against reference edge k+1 for a line delay between 0.5 and 1.5 periods, so the first pulse is DN when the line is short and UP when it is long (design review, S2). The reference must run for the latches to pass `en`.

## Sizes

The widths are read from the `[pfd]` table of the spec. Every length is 0.13 um.

| devices | width (um) |
|---|---|
| arming PMOS pair, gated by the clock and `rst2` | 2 |
| arm reset NMOS on `rst2` | 1 |
| evaluating PMOS | 3 |
| evaluating NMOS stack of clock, arm and `ens` | 4 |
| flop node keeper PMOS, gated by the output | 0.3 |
| output NOR, series PMOS pair | 3 |
| output NOR, NMOS on the flop node and on `rst` | 0.5 and 2 |
| reset gate, series PMOS pair and its NMOS | 6 and 1 |
| `rst` buffers (`buffer_width_um`, PMOS twice the NMOS, second stage twice the first) | 1 and 2 |
| arm emptying stacks while held | 1 |
| last latch's PMOS (sets the release) | 5 |
| other latches and `ref` inverters (`sync_width_um` and its multiples) | 1 to 4 |
| latch keepers | 0.3 |

## Layout

The cell is drawn by the generic row layout of `src/layout/lv_rows.rs`. A row pair wider than 40 um is cut into tiers stacked one above the other, and devices are moved between tiers while fewer nets cross, so the pfd is drawn in two tiers of 36 um (36.3 um by 37.7 um): the flops, the reset gate and the output NORs in the lower tier, and the latches in the upper one. The nets that cross (`ref` and `ens`) run in Metal4 columns left of the rows, 1.8 um apart, and the rails of both tiers are joined by Metal2 straps at the right end. In each channel, the tracks whose nets rise mostly from the NMOS row lie nearest it.

The single row pair of the previous layout was 58 um wide and put 10 to 30 fF of wiring on most nets, enough to stop the lock run. In two tiers the wiring is still 5 to 17 fF per net (`rst` 17 fF, `ub` 14.5 fF, `db` 11.5 fF), which is why the widths above are larger than on the schematic alone.

## Results

The figures below come from `benches/pfd.sp`, each output loaded by one inverter of 1 um and 0.5 um with a 5 ps step, run by `signoff sim signoff/fd.toml pfd` on commit 965e77e. The extracted cell (Magic, coupling capacitance kept) and the schematic are both listed.

| corner | `t_rst_ps` extracted (UP, DN) | peak extracted (UP, DN, V) | `first_sense_errors` extracted | `t_rst_ps` schematic | `first_sense_errors` schematic | CPU-s extracted |
|---|---|---|---|---|---|---|
| tt | 67.5 (43.5, 67.5) | 0.79, 0.94 | 0 | 51.0 | 0 | 13.5 |
| ss_hot_low | 103.9 (73.9, 103.9) | 0.73, 0.84 | 0 | 77.3 | 0 | 13.3 |
| ff_cold_high | 44.0 (29.2, 44.0) | 0.87, 1.03 | 0 | 36.0 | 0 | 12.0 |
| sf_cold_split | 91.5 (62.4, 91.5) | 0.77, 0.91 | 0 | 65.3 | 0 | 12.8 |
| fs_hot_split | 53.7 (33.8, 53.7) | 0.80, 0.95 | 0 | 43.7 | 0 | 13.4 |

On the extracted cell the first-sense count holds at every corner, and `pfd_first_sense` is a plain row. The reset width misses at tt (67.5 ps against 60) and at ss_hot_low and sf_cold_split (against 90), so `pfd_reset_typical` and `pfd_reset` stay stretch rows. The cause is skew, not a slow reset: on the schematic UP and DN are within 4 ps of each other, but on the extracted cell the UP flop node carries 3 fF more wiring than the DN node and fires 15 to 20 ps later, so in lock DN is wider by that skew. A wider reset gate and output pulldown (8 um and 3 um) bring DN to 44 ps at tt, but then UP falls to a runt of 0.65 V that the sense runs lose. The rows need a layout that gives both flops the same wiring, for example placing the two flops as mirror images.

The bench times one cycle in exact lock and the first pulse after each release, and these stay right. It does not hold the delayed clock at a fixed lead in steady state. Held that way with the bench's own ideal clocks, the extracted cell loses edges at the slow corners. After the later edge `rst` and `rst2` rise, the arms empty, the flop nodes recover, `rst` and `rst2` fall, and each arm recharges only while its own clock is low. At the slow corners that round takes about one input period, so the next edge meets an empty arm. Away from lock the wider output is then the wrong one on the extracted cell at tt and sf_cold_split, and on the schematic at ss_hot_low. At ss_hot_low the `t_rst_ps` of 103.9 ps above is the width of the one cycle in two that fires in lock. With the extracted `cp1` and `cp2` on its outputs, as at the top level, CP1's charge a cycle does not change over a band of leads around lock. No row of the bench holds these cases.
