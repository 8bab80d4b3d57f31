# Charge pump CP1

The `cp1` cell drives the discriminator output `cpout` from the PFD's `up` and `dn` pulses and carries the trim that the offset loop steers. It is built from 11 sg13_lv MOSFETs and 3 rppd resistors and runs from `vdd`. It needs no bias port.

An rppd from `vdd` into a diode-connected NMOS sets a reference of about 80 uA, and two NMOS sources of eight times its width and the same length copy it to 640 uA at tt. Each source sits under one NMOS switch of minimum length. The DN switch, gated by `dn`, connects its source straight to `cpout`. The UP switch, gated by `up`, draws its current through a diode-connected PMOS whose equal mirror sources it into `cpout`. Both inputs therefore see one identical NMOS gate, and no inverter stands between the PFD and a switch, so a pulse of 40 ps still turns a source fully on. The mirror falls into weak inversion between pulses and returns the last part of each pulse's charge late, but the charge in every cycle is the same, so the average current holds.

The trim flows all the time (design review, R9), because a trim that flows only during DN pulses is scaled by `t_rst` / T. A PMOS on `vint` feeds an NMOS mirror that sinks from `cpout`, so the sink grows as `vint` falls. An equal PMOS whose gate sits on a divider tap at 0.33 `vdd` sources a standing current into `cpout`. The two balance near `vint` = 0.36 to 0.42 V, and across the integrator's output range (0.1 V to `vdd` - 0.1 V) the average current out of `cpout` moves by at least 62 uA either way of that point. The two PMOS devices share their size and their source at `vdd`, so their mismatch enters once and a change of vdd or process moves both.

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
| trim and standing PMOS `XPT`, `XPB` | 14 um in 2 fingers, 1 um long |
| trim sink mirror `XNT`, `XNK` | 8 um, 2 um long |
| divider rppd `XR1`, `XR2` | 0.5 um wide, 51.5 um and 25 um long |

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

The imbalance is estimated from the kit's local variation, one device at a time. Each device is shifted by one sigma of its threshold (`delvto_mm`), its mobility (`factuo_mm`) and its length (`dl_mm`), each rppd by one sigma of its sheet resistance (`smm_rsh`), and the squared changes of the average current are summed. The pulsed parts are shifted in the transient in lock and the trim in the operating point. A Monte Carlo of 40 samples with seed 7 on the kit's mismatch models, run at the balance point, gives 4.35 uA at 3 sigma at tt against the bench's 4.77 uA, 6.42 uA at `ff_cold_high` against 6.64 uA, and 3.47 uA at `ss_hot_low` against 4.05 uA. The test `imbalance_matches_a_monte_carlo` repeats the comparison at tt.

The mismatch runs address the devices by their schematic names. An extracted netlist renumbers its devices, so there the bench must run with the parameter `shifts` set to 0. It then skips the shifts, prints `imbalance_3sigma_ua` as 0 and leaves that term out of `trim_need_ua`, and the imbalance must come from mismatch samples instead, where each sample's own imbalance moves its balance point and its reach. A run with the devices renumbered and `shifts` at 0 gives the same reach at tt (`renumbered_devices_run_without_shifts`).

The testbench uses a new probe line, `* levsize: lv_span_now INSTANCE CELL`, which levsize replaces with the largest voltage across every pair of terminals of every sg13_lv device below that instance.

## Results on the schematic

The figures below come from `ngspice -b` on `build/fd/benches/cp1.sp`, rendered by `make views` from the commit "Print the supply current of cp1 and describe the cell", with the corner's include from `build/fd/spice` and `build/fd/spice/cp1.sp`, one run a corner. `cargo test --release --test proof_cp1` runs the same bench at every corner and gives the same figures. The cell is not drawn yet, so signoff has not run the bench on an extracted netlist.

| corner | `t_rst` (ps) | `iup_ua` | `idn_ua` | `trim_low_ua` | `trim_high_ua` | `vint_balance_v` | `trim_gm_us` | `imbalance_3sigma_ua` | `trim_need_ua` | `trim_reach_ua` | `trim_reach_ratio` | `supply_ua` | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 636.0 | 649.2 | -123.1 | 117.8 | 0.385 | 461 | 4.77 | 16.03 | 117.8 | 7.35 | 537 | 9.9 |
| ss_hot_low | 90 | 462.5 | 484.6 | -68.5 | 62.2 | 0.355 | 284 | 4.05 | 14.28 | 62.2 | 4.35 | 389 | 10.1 |
| ff_cold_high | 40 | 879.0 | 868.7 | -187.2 | 220.6 | 0.417 | 673 | 6.64 | 19.33 | 187.2 | 9.68 | 774 | 9.8 |
| sf_cold_split | 75 | 466.1 | 480.3 | -125.3 | 95.6 | 0.356 | 479 | 5.03 | 15.24 | 95.6 | 6.27 | 450 | 9.9 |
| fs_hot_split | 55 | 805.2 | 809.3 | -90.6 | 143.7 | 0.401 | 403 | 4.70 | 16.96 | 90.6 | 5.34 | 637 | 9.9 |

`trim_sense` is 1, `balance_error_ua` is within 0.02 uA and `lv_over_vdd_mv` is 0 at every corner.

Note that the trim's slope sets the offset loop's crossover at R1 times `trim_gm_us` times the integrator's 237.7 Hz, which is 67 Hz at `ss_hot_low` and 160 Hz at `ff_cold_high`. A crossover of a few hertz would need a slope near 10 uS, which cannot reach twice the need over a `vint` range of about 1 V. The ungated trim also adds its own noise to `cpout` at every instant, which has not been simulated yet.
