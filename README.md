# levsize

levsize sizes the delay-line frequency discriminator of the paper "A 10 GHz Delay Line Frequency Discriminator and PD/CP based CMOS Phase Noise Measurement Circuit with -138.6 dBc/Hz Sensitivity at 1 MHz Offset" (Hao, Hu, Gu), rebuilt on IHP SG13G2 at the 1.25 GHz post-divider frequency. It sizes each cell from its design equations, writes the SPICE netlists and the GDS of that size, and proves the equations against ngspice at the corners of the specification.

## Two commands on a fresh machine

Run these from the root of a clone:

```
make          # set-up, build levsize, size fd from specs/fd.toml at every corner, write every view
make test     # cargo test, the same build, then signoff run signoff/fd.toml; prints signoff/pending
```

`make` checks the tools (see below), builds levsize with cargo and runs:

```
levsize size fd --spec specs/fd.toml --corners all -o build/fd
levsize emit spice build/fd
levsize emit gds build/fd
levsize emit lef build/fd
```

CI runs `.ci/run`, which calls `make test` and prints the time of each step.

## Tools you need

| tool | use |
|---|---|
| Rust (cargo) | builds levsize |
| ngspice 45 with the kit's OSDI models | the proof tests and the benches |
| KLayout with the SG13_dev PCell library | draws every device as a kit PCell |
| Magic and Netgen | extraction and LVS inside signoff |
| `signoff` | the project's sign-off |
| the ihp-sg13g2 kit in `$PDK_ROOT` | models, PCells and rule decks |

`signoff` is the sign-off of this project. It runs the kit's DRC and LVS, extracts parasitics and holds every figure against the locked specification in `signoff/fd.limits.toml`. Only its last line `SIGNOFF PASS` means that the design is signed off. While a row of `signoff/pending` stands, the verdict is `SIGNOFF OPEN` at best, and no release is cut.

The crate writes GDS with `gds21` 3.0.0-pre.2 and LEF with `lef21` 3.0.0-pre.2, the versions that crates.io serves.

## Commands

| command | state | what it does |
|---|---|---|
| `levsize size fd --spec FILE --corners all -o build/fd` | built | sizes every built cell and writes `build/fd/design.toml` |
| `levsize emit spice build/fd` | built | one subcircuit a file and one corner include a corner in `build/fd/spice`, and the testbenches of `benches/` in `build/fd/benches` |
| `levsize emit gds build/fd` | built | each cell drawn from kit PCells and assembled in `build/fd/gds` |
| `levsize emit lef build/fd` | built | a LEF abstract of each drawn cell in `build/fd/lef`, from the PCells and layouts of `emit gds` |
| `levsize measure vcdl LOG` | built | the VCDL's lock range, code overlap, reach around one period and Kv, and the run's equation count, from a `vcdl` bench log (signoff runs it after each `vcdl` run) |
| `levsize check build/fd --mc 40 --seed 7` | not built | stops with an error naming its pending row |
| `levsize explain kfd build/fd` | not built | stops with an error naming its pending row |

A bad spec stops with the file, the line and the key, for example `specs/fd.toml:10: key cml.swing_v: 0.5 lies outside 0.1 to 0.45 V`. A device size off the 5 nm grid stops the same way (`key cml.tail_width_um: 20.0023 um is off the 5 nm grid`), because sizing would otherwise round it. An illegal device size names the device and the parameter. A missing `PDK_ROOT` or a failed klayout or ngspice run stops the command. Every view is written into a temporary folder and renamed when it is complete, so `build/fd` never holds a half-written view.

## Cells

Every cell below is a subcircuit of its own in `build/fd/spice` and, where it is drawn, a GDS cell and a LEF abstract of its own. Each drawn cell passes the kit's DRC, LVS and extraction in `signoff run` by itself.

| cell | domain | state |
|---|---|---|
| `cml_stage` | vcc | drawn |
| `bias` | vcc | drawn |
| `level_shift`, `code_shift` | both | drawn, signed off by their own bench; `code_shift` is placed at the top level `fd`, outside `vcdl` |
| `cap_bank` | vcc | drawn |
| `vcdl_stage` | vcc | drawn |
| `vcdl_mix`, `vctrl_shift` | vcc, both | drawn |
| `vcdl` | both | drawn |
| `pfd` | vdd | drawn; on the extracted cell the first pulse after a release always has the right sense, but `t_rst` misses and prints by stretch rows. The sense holds near lock only: at the slow corners a reset and re-arm take about one period, so an edge that follows too soon is lost, away from lock the wider pulse can be the wrong one, and at ss_hot_low only every second cycle fires in lock |
| `cp1` | vdd | drawn; on the extracted cell its trim reaches its need at every corner, but its UP and DN gains differ by up to 14.0 % and its drivers overshoot `vdd` by up to 250 mV, printed by stretch rows |
| `cp2` | vdd | drawn; its bench runs on the schematic only, because the extracted cell misses its switching figures (`signoff/pending`) |

`pfd`, `cp1` and `cp2` are drawn by one generic floorplan for small cells (`src/layout/lv_rows.rs`): an NMOS row, a PMOS row in one NWell, a band of rppd below them, and a channel of Metal3 tracks for the nets, cut into tiers when a cell without resistors grows wider than 40 um. All three stay in `signoff/pending` until their figures hold on the extracted cells. The rest of the discriminator (`cml_rx`, `cml2cmos`, `integ`, `fd_pdcp`, `fd`) is not built yet and stands in `signoff/pending`.

## Testbenches

Each template in `benches/` is an ngspice deck with a title line. `levsize emit spice` renders it into `build/fd/benches`, where levsize replaces a line `* levsize: vce_now INSTANCE CELL` with V_CE probes of every npn13G2 below that instance, and a line `* levsize: hv_gate_now INSTANCE CELL` with probes of the largest |V_GS| or |V_GD| of every sg13_hv device below it. Every bench whose cells hold sg13_hv devices prints `hv_gate_max_v` from these probes (`cml_stage`, `review_four_stages`, `vcdl`, `vcdl_powerup` and `code_write`), and the `vcdl`, `vcdl_powerup` and `code_write` benches hold it to the 3.3 V that the SG13G2 Process Specification (sections 2.4 and 2.5) rates an hv gate for. signoff does not judge voltages across devices, so the benches do. The same deck runs in levsize's own tests and in `signoff run`, which supplies the models, the corner and the cells.

Every run solves with KLU (`[spice] options` in `signoff/fd.toml`, and the corner header of levsize's own runs). Each deck ends with `rusage equations` and `scripts/ngspice_cpu`, so its log holds the size of the circuit matrix (`Circuit Equations = N`) and the CPU time of its ngspice (`cpu_s = X`), which this ngspice build does not report itself. In sign-off the `vcdl` bench prints them as `vcdl.equations` and `vcdl.cpu_s`, and `levsize measure vcdl` fails a run whose log lacks either line.

| bench | cell | what it measures |
|---|---|---|
| `cml_stage` | `cml_stage` | swing, delay of one stage at 1.25 GHz, tail current and follower V_CE |
| `review_four_stages` | `cml_stage` | four single stages at growing load, second-review case S1 |
| `vcdl` | `vcdl` | delay at every code with `vctrl` at both window ends, Kv inside both ends at codes 0, 8 and 15, each code in a run of its own, and the largest V_CE and hv gate voltage (`hv_gate_max_v`) through those runs and one more that steps the code 0, 15, 0, 7, 8 while the line runs; the switch gates are driven 0.7 V below `vcc`, where `code_shift` holds them |
| `vcdl_powerup` | `vcdl`, `code_shift` | from zero supplies (`vcc` over 2 ns, then `vdd` over the next 2 ns) with the extracted `code_shift` on the switch gates, a `cml_stage` on a 1.25 GHz CML clock driving the line and `vctrl` at `vdd`/2: once with code 0 and code 15 written at 12 ns, once with bit 3 applied as `vdd` rises; the largest V_CE and hv gate voltage of the line and the code path, and the level of the mixer's off switch drains just before they are turned on |
| `pfd` | `pfd` | UP and DN width in lock (`t_rst_ps`) and, with the delayed clock at 0.6, 0.9, 1.1 and 1.4 periods, the count of releases of `en` at three phases whose first pulse has the wrong sense (`first_sense_errors`), a lost pulse counting as wrong; its rows print only, because the extracted cell misses them |
| `cp1` | `cp1` | UP and DN currents with the switches held on, the average current that 10 ps more of UP or of DN adds (`k_up_ua_per_ps`, `k_dn_ua_per_ps`, `k_mismatch_pct`), the trim's reach either way from its balance point against its need (the DLL residual, CP1's imbalance at 3 sigma, and 7.2 uA of OTA offset), the trim's sense and the largest lv device voltage. In sign-off the imbalance is levsize's budget of 5 uA, because the extracted devices are renumbered; `tests/proof_cp1.rs` runs the bench on the schematic with each device shifted by one sigma |
| `cp2` | `cp2` | UP and DN currents across the `vctrl` window, their mismatch, the switching skew, the charge error of joint pulses, the shortest pulse that the pump follows and the largest lv device voltage; run on the schematic only |
| `code_write` | `code_shift` | power-up with `vcc` first and with `vdd` first, then every bit written up and down into the load of 18 switch gates and the extracted g-net wiring: write times, the rail's drop below `vcc`, the largest hv gate voltage and how far an lv device sees past `vdd` |

The `vcdl` bench runs each code alone, because the line needs 6 to more than 10 cycles to settle after a code change (design review, D2). `benches/vcdl_stepped.sp` keeps the stepped alternative as a study: `scripts/vcdl_stepping build/signoff/fd/spec/vcdl/tt` runs it beside a sign-off run of the bench at that corner and prints the widest gap between the two (`levsize measure vcdl STUDY_LOG --against BENCH_LOG`), failing when it is over 0.5 ps.

## CI time

CI must end within 60 minutes on a machine of 2 cores. The figures below come from one `taskset -c 0,1 bash .ci/run` on a clean clone of commit 1533736 with an empty HOME, on 2026-12-21, which passed in 3,016 s (50.3 minutes) with the verdict `SIGNOFF OPEN`. A CI run of commit 822d850 shared the host on cores 2 and 3 for its first 44 minutes and took 2,629 s, with the `vcdl` bench at 1,772.8 CPU-s. The host ran the `pfd`, `cp1` and `code_write` benches 1.7 to 2.2 times slower in CPU-s than the host of the CI run of commit 7d51e86 (864 s), whose figures this table held before. An earlier run on the same host, of commit 6dd31c7 with three ngspice runs of the VCDL datasheet beside it, took 3,956 s, which is over the 60-minute limit. signoff counts the cores of its affinity, so it ran two simulations at a time. The budgets are those of the plan's section "CI and budgets".

| step | budget | measured (wall) |
|---|---|---|
| set-up, levsize build (with the crates fetched into the empty HOME), cargo test, size, emit | 5 min | 1,295 s (build 233, cargo test 1,032, size 20, emit 10); over its budget, as it was at 432 s in the run of 7d51e86 |
| DRC, LVS, extraction and LEF of the twelve cells | 3 min | DRC 51 s, LVS and extraction 547 s, side by side with the benches; over its budget |
| the `spec` check, all benches | the bench budgets below | 1,719 s |
| whole `.ci/run` | 60 min | 3,016 s |

Each bench prints its CPU time (`cpu_s`) and the equation count of the netlist it ran. The budgets are CPU-s summed over the five corners, on the extracted netlists with KLU.

| bench | cell | equations | tt | ss_hot_low | ff_cold_high | sf_cold_split | fs_hot_split | sum (CPU-s) | budget (CPU-s) |
|---|---|---|---|---|---|---|---|---|---|
| `vcdl` | `vcdl`, extracted | 2,029 | 483.5 | 518.6 | 573.6 | 611.5 | 374.4 | 2,561.6 | 600 |
| `vcdl_powerup` | `vcdl` and `code_shift`, extracted | 2,858 | 52.7 | 40.5 | 54.4 | 54.0 | 45.3 | 246.9 | none; see below |
| `code_write` | `code_shift`, extracted | 867 | 56.9 | 50.0 | 46.8 | 49.2 | 43.4 | 246.2 | none; see below |
| `pfd` | `pfd`, extracted | 286 | 27.7 | 24.2 | 22.2 | 24.6 | 23.5 | 122.2 | 300 with `cp1` and `cp2` |
| `cp1` | `cp1`, extracted | 27 | 25.5 | 39.3 | 24.0 | 40.4 | 29.1 | 158.3 | (with `pfd` and `cp2`) |
| `cp2` | `cp2`, schematic, not in CI (standalone ngspice runs of commit 90d03b4) | 358 | 31 | 28 | 28 | 32 | 34 | 153 | (with `pfd` and `cp1`) |
| `integ` | | not built | | | | | | | 50 |
| `offset` | | not built | | | | | | | 700 |
| `op` | | not built | | | | | | | 150 |
| `dll` | | not built | | | | | | | 600 |
| `am` | | not built | | | | | | | 1,500 |
| `pn` | | not built | | | | | | | 250 |
| the three faults | | not built | | | | | | | 800 |

The plan's 600 CPU-s for the line covered `code_shift` inside `vcdl`. The shifter now sits at the top level with a bench of its own (design review, D1), and `vcdl_powerup` runs the line with it from zero supplies (D6), so the table must be planned again from the first whole-block measurement. In this run the `vcdl` bench is far over its budget. The clamps of D6 account for a factor of 1.45 (the tt deck alone on one core of the same host, 461.2 against 318.7 CPU-s without them, and 2,561.6 against 1,772.8 CPU-s in the two CI runs above), and the host for the rest. In the run of 7d51e86 the line and its code path took 679.1 CPU-s together. The `vcdl` bench runs each code and `vctrl` point alone, 38 runs that settle 3 to 10 cycles by code from a balanced start, and one more run that steps the code while the line runs. The last CI runs before this change took 1,397 s (commit d9002c2) and 1,689 s (commit f377c18), with the `vcdl` bench at 2,079 and 2,414 CPU-s on 3,439 equations. Two later runs passed as well. At commit c9ba4df, with other simulations on the machine's other six cores, `.ci/run` took 650 s and the `vcdl` bench 114.8, 115.6, 157.8, 155.0 and 145.0 CPU-s (688 in all). At commit 7577a7c, with nothing else running, it took 708 s and the bench 122.6, 127.2, 159.9, 148.8 and 144.4 CPU-s (703 in all), with `code_write` at 148.6. At commit 9a2cabc it took 664 s and the bench 644.5 CPU-s. Every tail is now drawn in two fingers (1,525 equations, 1,707 before, and 2,029 with the clamps of D6). Side by side on idle cores, the bench's tt and `ss_hot_low` decks ran 9 to 11 % faster than with four-finger tails, but the same tt deck took 110 CPU-s in one run and 171 in another on this host, as the machine's load changed. At commit 43bc5cc, with builds and simulations of other work on the machine's other six cores, `.ci/run` took 833 s and the bench 728.6 CPU-s, and at commit a768c21, with nothing else running, 900 s and 582.4 CPU-s. With two-finger tails the `vcdl` bench met its budget of 600 CPU-s in both CI runs that had the machine to themselves (582.4 and 558.9 CPU-s) and missed it in the one that shared it. With four-finger tails it met it in one run of four, and the run of 7577a7c missed it with nothing else running.

## Design intent

`specs/fd.toml` holds the design intent: the input frequency and lock range, the CML tail current and swing, the device choices and targets of the VCDL, the CP1 current and the integrator. The corners and limits are read from `signoff/fd.limits.toml`, which is locked and is never edited here.

## Documents

| document | content |
|---|---|
| `doc/design_review.rst` | each finding of the design reviews, its fix and the test or run that covers it |
| `doc/vcdl_plan.md` | the delay line: its cells, tuning, range, power and headroom |
| `doc/pfd.md` | the phase-frequency detector, its release on the falling edge of `ref`, its sizes, its figures on the schematic and why its extracted cell misses |
| `doc/cp1.md` | CP1 and its offset trim, its sizes and its figures on the schematic |
| `doc/cp2.md` | CP2, its replica servo and preset, its sizes and its figures on the schematic |
| `doc/pump_datasheet.md` | the `pfd` and `cp1` figures of each corner on the extracted cells, generated by `scripts/pump_datasheet.py` from a sign-off run |
| `doc/vcdl_datasheet.md` | the line's delay against code and `vctrl` at tt and both extreme corners, generated by `scripts/vcdl_datasheet.py` |
| `signoff/pending` | every row, cell, bench, fault and command that is not built or not met yet |
