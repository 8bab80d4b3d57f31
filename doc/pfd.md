# Phase-frequency detector

The `pfd` cell is the tri-state phase-frequency detector that drives CP1 and CP2. It is built from 71 sg13_lv devices at the shortest length and runs from `vdd`. Each input clocks a dynamic resettable flop, UP on the rising edge of `ref` and DN on the rising edge of `fb`, the delayed clock. UP is asserted while the reference edge leads. When both flops have fired, a reset gate raises `rst`. The outputs are NORs of their flop nodes and `rst`, so each pulse ends one gate after `rst` rises. A buffered copy of `rst` (`rst2`) clears the flops, which keeps the load on `rst` to the two output gates and the buffer.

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
| arm reset NMOS on `rst2` | 0.5 |
| evaluating PMOS, and the NMOS stack of clock, arm and `ens` | 3 |
| output NOR, series PMOS pair | 2 |
| output NOR, NMOS on the flop node and on `rst` | 0.5 and 1 |
| reset gate, series PMOS pair and its NMOS | 4 and 0.5 |
| arm emptying stacks while held | 1 |
| last latch's PMOS (sets the release) | 3 |
| other latches, `rst` buffers and `ref` inverters | 0.5 to 2 (`sync_width_um` and its multiples) |
| latch keepers | 0.3 |

## Results

The figures below come from `benches/pfd.sp`, each output loaded by one inverter of 1 um and 0.5 um, run by `ngspice -b` on the schematic of commit dfe0450 with a 1 ps step (the bench now steps at 5 ps, which moved `t_rst_ps` at tt by 0.2 ps).

| corner | `t_rst_ps` | UP peak (V) | `first_sense_errors` of 12 | CPU-s |
|---|---|---|---|---|
| tt | 47.0 | 0.88 | 0 | 76 |
| ss_hot_low | 74.2 | 0.79 | 0 | 73 |
| ff_cold_high | 33.6 | 0.97 | 0 | 70 |
| sf_cold_split | 60.5 | 0.84 | 0 | 73 |
| fs_hot_split | 40.5 | 0.91 | 0 | 68 |

The cell is drawn by the generic row layout of `src/layout/lv_rows.rs` and passes DRC, LVS and extraction in `signoff run`. On the extracted cell it misses. `signoff sim signoff/fd.toml pfd --corner tt` on commit dfe0450 gave a DN pulse of 777 ps and an UP peak of 0.63 V in lock, and the sense runs lost a pulse. The row layout runs every net along one channel of Metal3 tracks across the 58 um cell, and the extraction gives 2 to 6 fF of coupling between nets such as `ref` and `refb`, `ua` and `ub`, or `ens` and `refc`, which upsets the dynamic arm and flop nodes. With every coupling capacitor of that netlist moved to ground the lock run works, but `t_rst` is 54 ps for UP and 81 ps for DN at tt. Doubling the track pitch made it worse (104 ps), because most of the coupling is between the vertical wires of neighbouring devices. The detector needs a compact layout of its own, or keepers on its dynamic nodes and wider devices, before its rows can hold; the bench's rows stand as stretch rows until then.
