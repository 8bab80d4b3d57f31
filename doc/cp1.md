# Charge pump CP1

The `cp1` cell drives the discriminator output `cpout` from the PFD's `up` and `dn` pulses and carries the trim that the offset loop steers. It is built from 11 sg13_lv MOSFETs and 3 rppd resistors and runs from `vdd`. It needs no bias port.

An rppd from `vdd` into a diode-connected NMOS sets a reference of about 80 uA, and two NMOS sources of eight times its width and the same length copy it to 640 uA at tt. Each source sits under one NMOS switch of minimum length. The DN switch, gated by `dn`, connects its source straight to `cpout`. The UP switch, gated by `up`, draws its current through a diode-connected PMOS whose equal mirror sources it into `cpout`. Both inputs therefore see one identical NMOS gate, and no inverter stands between the PFD and a switch, because a 40 ps pulse does not survive a chain of minimum inverters that drives a switch of this size. The mirror falls into weak inversion between pulses and returns the last part of each pulse's charge late, but the charge in every cycle is the same, so the average current holds. Note that this holds in lock only. The mirror's gate carries about 0.45 pF, which 640 uA slews in about 200 ps, longer than a pulse, so the UP charge that a lead of one more picosecond adds is not the DN charge that a lag adds, and the phase detector's gain differs between UP and DN. A cell that switches both currents at `cpout`, with a PMOS source and switch for UP, and a bench that measures the pulsed gain of each side, are not built yet.

The trim flows all the time (design review, R9), because a trim that flows only during DN pulses is scaled by `t_rst` / T. A PMOS on `vint` feeds an NMOS mirror that sinks from `cpout`, so the sink grows as `vint` falls. An equal PMOS whose gate sits on a divider tap at 0.33 `vdd` sources a standing current into `cpout`. The two balance near `vint` = 0.36 to 0.42 V, and across the integrator's output range (0.1 V to `vdd` - 0.1 V) the average current out of `cpout` moves by at least 64 uA either way of that point. The two PMOS devices share their size and their source at `vdd`, so their mismatch enters once and a change of vdd or process moves both.

The reference follows `vdd` and the rppd corner, so the pulsed currents spread from 462 uA at `ss_hot_low` to 879 uA at `ff_cold_high`. The trim's own currents follow the same process and supply, so its reach spreads too, and it is smallest at `ss_hot_low`. In every run in lock, no sg13_lv device sees more than `vdd` across two terminals (`lv_over_vdd_mv` is 0).

| port | direction | meaning |
|---|---|---|
| `up` | in | UP pulse from the PFD, active high at `vdd` levels |
| `dn` | in | DN pulse from the PFD, active high at `vdd` levels |
| `vint` | in | integrator output; a lower `vint` sinks more from `cpout` |
| `cpout` | out | pump output, loaded by R1 to VCM and C1 in `fd_pdcp` |
| `vdd`, `vss` | supply | |

Each input loads the PFD with one NMOS gate of 6 um by 0.13 um, four times the gate width of the inverter (1 um and 0.5 um) that loads each output in the `pfd` testbench. The PFD's reset delay will grow when CP1 and CP2 are attached.

## Sizes

The sizes are read from the `[cp1]` table of the spec. The reference diode takes the length of the sources, and the switches take the shortest length.

| devices | size |
|---|---|
| reference rppd `XR0` | 1 um by 38.2 um |
| reference diode `XMR` | 16 um in 2 fingers, 0.5 um long |
| UP and DN sources `XMU`, `XMD` | 128 um in 16 fingers, 0.5 um long |
| UP and DN switches `XSU`, `XSD` | 6 um, 0.13 um long |
| UP mirror `XPD`, `XPO` | 80 um in 8 fingers, 0.5 um long |
| trim and standing PMOS `XPT`, `XPB` | 28 um in 4 fingers, 2 um long |
| trim sink mirror `XNT`, `XNK` | 16 um in 2 fingers, 4 um long |
| divider rppd `XR1`, `XR2` | 2 um wide, 51.5 um and 25 um long |

## Testbench

`benches/cp1.sp` drives `up` and `dn` with ideal pulses of `t_rst` at half height every 800 ps and holds `cpout` at 0.6 V with an ideal source, so the average current out of the cell is read directly. It takes `t_rst` from the corner's supply and temperature (40 ps at `ff_cold_high`, 60 ps at tt, 90 ps at `ss_hot_low`, 75 ps at `sf_cold_split` and 55 ps at `fs_hot_split`). It first measures each source with its switch held on, less the trim's current, then sweeps `vint` with both switches off, and runs both pulses in lock at each end of the `vint` range and at the balance point, averaging over three whole cycles after three settle.

| figure | meaning |
|---|---|
| `iup_ua`, `idn_ua` | UP and DN current with the switch held on |
| `trim_low_ua`, `trim_high_ua` | average current out of `cpout` in lock with `vint` at 0.1 V and at `vdd` - 0.1 V |
| `trim_sense` | 1 when the current falls as `vint` falls, -1 otherwise |
| `vint_balance_v`, `trim_gm_us` | `vint` at which the average current is zero, and its slope there |
| `balance_error_ua` | average current in lock at `vint_balance_v`, a check of the balance point |
| `trim_reach_ua` | the smaller of `trim_high_ua` and -`trim_low_ua` |
| `imbalance_3sigma_ua` | CP1's own imbalance at 3 sigma at the balance point |
| `trim_need_ua` | the DLL's 5 ps residual at the larger pump current, plus `imbalance_3sigma_ua`, plus 7.2 uA for an OTA offset of 3 x 2.4 mV over R1 |
| `trim_reach_ratio` | `trim_reach_ua` over `trim_need_ua`, at least 2 by R9 |
| `supply_ua` | average `vdd` current in lock at the balance point |
| `lv_span_v`, `lv_over_vdd_mv` | largest voltage across two terminals of any sg13_lv device over the three runs in lock, and its excess over `vdd` |

The imbalance is estimated from the kit's local variation, one device at a time. Each device is shifted by one sigma of its threshold (`delvto_mm`), its mobility (`factuo_mm`) and its length (`dl_mm`), each rppd by one sigma of its sheet resistance (`smm_rsh`), and the squared changes of the average current are summed. The pulsed parts are shifted in the transient in lock and the trim in the operating point. A Monte Carlo of 40 samples with seed 7 on the kit's mismatch models, run at the balance point, gives 3.21 uA at 3 sigma at tt against the bench's 3.77 uA, 4.06 uA at `ff_cold_high` against 4.46 uA, and 3.08 uA at `ss_hot_low` against 3.72 uA. The test `imbalance_matches_a_monte_carlo` repeats the comparison at tt.

The mismatch runs address the devices by their schematic names. An extracted netlist renumbers its devices, so there the bench must run with the parameter `shifts` set to 0. It then skips the shifts, prints `imbalance_3sigma_ua` as 0 and leaves that term out of `trim_need_ua`, and the imbalance must come from mismatch samples instead, where each sample's own imbalance moves its balance point and its reach. A run at tt with the devices renumbered and `shifts` at 0 gives the same reach (`renumbered_devices_run_without_shifts`).

The testbench uses a new probe line, `* levsize: lv_span_now INSTANCE CELL`, which levsize replaces with the largest voltage across every pair of terminals of every sg13_lv device below that instance.

## Results on the schematic

The figures below come from `ngspice -b` on `build/fd/benches/cp1.sp`, rendered by `make views` from the commit "Enlarge the cp1 trim devices and lower the divider's impedance for noise", with the corner's include from `build/fd/spice` and `build/fd/spice/cp1.sp`, one run a corner. `cargo test --release --test proof_cp1` runs the same bench at every corner and gives the same figures. The cell is not drawn yet, so signoff has not run the bench on an extracted netlist.

| corner | `t_rst` (ps) | `iup_ua` | `idn_ua` | `trim_low_ua` | `trim_high_ua` | `vint_balance_v` | `trim_gm_us` | `imbalance_3sigma_ua` | `trim_need_ua` | `trim_reach_ua` | `trim_reach_ratio` | `supply_ua` | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 636.0 | 649.2 | -129.7 | 121.6 | 0.386 | 479 | 3.77 | 15.03 | 121.6 | 8.09 | 634 | 9.1 |
| ss_hot_low | 90 | 462.5 | 484.6 | -72.0 | 64.0 | 0.355 | 294 | 3.72 | 13.95 | 64.0 | 4.59 | 465 | 9.5 |
| ff_cold_high | 40 | 879.0 | 868.7 | -196.8 | 226.0 | 0.418 | 693 | 4.46 | 17.16 | 196.8 | 11.47 | 895 | 9.7 |
| sf_cold_split | 75 | 466.1 | 480.3 | -133.0 | 100.0 | 0.356 | 499 | 4.08 | 14.28 | 100.0 | 7.01 | 540 | 7.8 |
| fs_hot_split | 55 | 805.2 | 809.3 | -94.8 | 146.1 | 0.404 | 420 | 3.81 | 16.07 | 94.8 | 5.90 | 738 | 7.5 |

`trim_sense` is 1, `balance_error_ua` is within 0.02 uA and `lv_over_vdd_mv` is 0 at every corner.

Note that the trim's slope sets the offset loop's crossover at R1 times `trim_gm_us` times the integrator's 237.7 Hz, which is 70 Hz at `ss_hot_low` and 165 Hz at `ff_cold_high`. A crossover of a few hertz would need a slope near 10 uS, which cannot reach twice the need over a `vint` range of about 1 V.

The ungated trim also adds noise to `cpout` at every instant. A `.noise` run of the cell at tt at the balance point, with both switches off, `cpout` loaded by R1 and C1 and R1 itself taken as noiseless, gives 7.8 nV/rtHz at 1 MHz and 39 nV/rtHz at 10 kHz, against 4.1 nV/rtHz from R1. The channel noise of the trim PMOS and of the sink mirror makes most of it (2.4 to 3.2 nV/rtHz each), then their flicker noise and the divider. Source degeneration of the trim PMOS would lower it, but it also lowers the reach: in one trial with 3.1 kOhm in each source, the reach at `ss_hot_low` fell to 34 uA. The noise of the pulsed sources is not part of this run.
