# Charge pump CP1

The `cp1` cell drives the discriminator output `cpout` from the PFD's `up` and `dn` pulses and carries the trim that the offset loop steers. It is built from 25 sg13_lv MOSFETs and 3 rppd resistors and runs from `vdd`. It needs no bias port.

An rppd from `vdd` into a diode-connected NMOS (`XMR`) sets a reference of about 80 uA. The DN source `XMD` copies it eight times over. An equal NMOS copy (`XMP`) feeds a diode-connected PMOS (`XPR`), and the UP source `XPU` copies that eight times over. Each copy would see a different drain voltage from its diode, and in weak inversion that alone moved the UP current by 10 to 20 % against DN. Replica switches of about an eighth of the output switches' width (`XRN`, `XRP`) therefore sit in the bias path, so that `XMP` and `XPR` work near the drain voltages of `XMD` and `XPU`. The static UP and DN currents then agree within 3.5 % at every corner. A MOS capacitor of 160 um2 holds each bias line (`vbn`, `vbp`), because the source drains couple into them through the sources' gate overlap.

Both currents are switched where they reach `cpout`, and each is steered rather than stopped. The UP source feeds `cpout` through the PMOS switch `XSU` while `up` is high, and otherwise a PMOS dump `XDU` to `vss`. The DN source draws from `cpout` through the NMOS switch `XSD` while `dn` is high, and otherwise from `vdd` through an NMOS dump `XDD`. The dumps keep each source drain near its level in a pulse (at tt `xu` moves by 70 mV, and `xd` by 0.26 V, mostly in the short gap after DN turns off), so the charge of a pulse grows by close to one source current for each ps of extra width. Without them the drains swung by about 0.5 V every pulse and did not settle within 40 to 90 ps, and the gain per ps of lead exceeded I / 800 ps by 15 to 50 %, by a different amount on each side.

Each input passes one stage to each gate. On the UP side an inverter (`XIP`, `XIN`) drives the switch and a pass gate held on (`XUN`, `XUP`) drives the dump, and on the DN side a pass gate (`XTN`, `XTP`) drives the switch and an inverter (`XJP`, `XJN`) drives the dump. One sg13_lv inverter stage at a fanout of one takes 26 ps at tt, so a chain of two or three stages does not pass a 40 ps pulse at `ss_hot_low`. With one stage, a 40 ps pulse at `ss_hot_low` takes `upb` to -0.13 V and `dng` to 1.01 V (of 1.08 V), while the dump gates reach only part of their swing. The inverter and the pass gate are sized so that both switches turn on within 2 ps of each other at tt.

The trim flows all the time (design review, R9), because a trim that flows only during DN pulses is scaled by `t_rst` / T. A PMOS on `vint` feeds an NMOS mirror that sinks from `cpout`, so the sink grows as `vint` falls. An equal PMOS whose gate sits on a divider tap at 0.33 `vdd` sources a standing current into `cpout`. The two balance near `vint` = 0.29 to 0.40 V, and across the integrator's output range (0.1 V to `vdd` - 0.1 V) the average current out of `cpout` moves by at least 52 uA either way of that point. The two PMOS devices share their size and their source at `vdd`, so their mismatch enters once and a change of vdd or process moves both.

The reference follows `vdd` and the rppd corner, so the pulsed currents spread from 454 uA at `ss_hot_low` to 862 uA at `ff_cold_high`. The trim's own currents follow the same process and supply, so its reach spreads too, and it is smallest at `ss_hot_low`. Both sources run all the time, so the cell draws about 1.8 mA from `vdd` at tt.

| port | direction | meaning |
|---|---|---|
| `up` | in | UP pulse from the PFD, active high at `vdd` levels |
| `dn` | in | DN pulse from the PFD, active high at `vdd` levels |
| `vint` | in | integrator output; a lower `vint` sinks more from `cpout` |
| `cpout` | out | pump output, loaded by R1 to VCM and C1 in `fd_pdcp` |
| `vdd`, `vss` | supply | |

The `up` input loads the PFD with the inverter (2 um PMOS and 4 um NMOS) and, through its pass gate (2 um each), the 12 um gate of the UP dump. The `dn` input loads it with the inverter (2 um PMOS and 1 um NMOS) and, through its pass gate (6 um each), the 5 um gate of the DN switch. With CP1 and CP2 both attached, the drawn PFD's pulses do not reach `vdd`/2 near lock, so CP1's charge a cycle does not change there. The detector and CP1 have a dead zone around lock, and their gain at lock is zero.

## Sizes

The sizes are read from the `[cp1]` table of the spec. The reference copies take the length of the DN source, the PMOS diode takes the length of the UP source, and switches, dumps, replicas and drivers take the shortest length. Devices wider than 10 um are split into fingers of at most 10 um.

| devices | size |
|---|---|
| reference rppd `XR0` | 1 um by 38.2 um |
| reference diode `XMR`, NMOS copy `XMP` | 16 um in 2 fingers, 1 um long |
| DN source `XMD` | 128 um in 16 fingers, 1 um long |
| PMOS diode `XPR` | 30 um in 3 fingers, 0.5 um long |
| UP source `XPU` | 240 um in 24 fingers, 0.5 um long |
| replica switches `XRN`, `XRP` | 0.8 um NMOS and 1.5 um PMOS |
| bias capacitors `XCN`, `XCP` | 40 um in 4 fingers, 4 um long |
| UP switch `XSU`, UP dump `XDU` | 12 um PMOS each, 2 fingers |
| UP inverter `XIP`, `XIN` | 2 um PMOS and 4 um NMOS |
| UP pass gate `XUN`, `XUP` | 2 um each |
| DN switch `XSD`, DN dump `XDD` | 5 um NMOS each |
| DN pass gate `XTN`, `XTP` | 6 um each |
| DN inverter `XJP`, `XJN` | 2 um PMOS and 1 um NMOS |
| trim and standing PMOS `XPT`, `XPB` | 28 um in 4 fingers, 2 um long |
| trim sink mirror `XNT`, `XNK` | 16 um in 2 fingers, 4 um long |
| divider rppd `XR1`, `XR2` | 2 um wide, 51.5 um and 25 um long |

## Testbench

`benches/cp1.sp` drives `up` and `dn` with ideal pulses of `t_rst` at half height every 800 ps and holds `cpout` at 0.6 V with an ideal source, so the average current out of the cell is read directly. It takes `t_rst` from the corner's supply and temperature (40 ps at `ff_cold_high`, 60 ps at tt, 90 ps at `ss_hot_low`, 75 ps at `sf_cold_split` and 55 ps at `fs_hot_split`). It first measures each source with its switch held on, less the trim's current, then sweeps `vint` with both switches off, and runs both pulses in lock at each end of the `vint` range and at the balance point, averaging over three whole cycles after three settle. At the balance point it then lengthens the UP pulse by 10 ps, and separately the DN pulse, and averages the same three cycles. Averaging cycles 8 to 13 instead changes the gains by less than 0.2 %, and a time step of 2 ps instead of 4 ps by less than 0.05 %. Last, it runs UP alone and DN alone and times the fourth pulse.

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
| `k_up_ua_per_ps`, `k_dn_ua_per_ps` | change of the average current per ps of extra UP or DN width |
| `k_mismatch_pct` | `k_up_ua_per_ps` less `k_dn_ua_per_ps`, in percent of their mean |
| `k_pdcp_ua_per_ps` | mean of the two, the phase detector gain (ideally I_cp / 800 ps) |
| `k_ideal_ua_per_ps` | mean of `iup_ua` and `idn_ua` over 800 ps |
| `up_on_ps`, `dn_on_ps`, `up_off_ps`, `dn_off_ps` | delay from the input's half height to half of that side's current step at `cpout`, at switch-on and switch-off |
| `skew_on_ps`, `skew_off_ps` | UP delay less DN delay, at switch-on and switch-off |
| `lv_span_v`, `lv_over_vdd_mv` | largest voltage across two terminals of any sg13_lv device over the runs in lock at both ends of the `vint` range and at the balance point, and its excess over `vdd` |

The imbalance is estimated from the kit's local variation, one device at a time. Each mirror device is shifted by one sigma of its threshold (`delvto_mm`), its mobility (`factuo_mm`) and its length (`dl_mm`), each rppd by one sigma of its sheet resistance (`smm_rsh`), and the squared changes of the average current are summed. Switches, dumps, drivers, replicas and bias capacitors are shifted in their threshold alone, to keep the run under 30 CPU-s. The pulsed parts are shifted in the transient in lock and the trim in the operating point. A Monte Carlo of 40 samples with seed 7 on the kit's mismatch models, run at the balance point at tt, gives 4.46 uA at 3 sigma against the bench's 3.46 uA, so the estimate reads about a quarter low. The test `imbalance_matches_a_monte_carlo` repeats the comparison.

The mismatch runs address the devices by their schematic names. An extracted netlist renumbers its devices, so there the bench must run with the parameter `shifts` set to 0. It then takes levsize's budget of 5 uA at 3 sigma for `imbalance_3sigma_ua`, above the 3.5 to 4.5 uA of the shifts and of a 40-sample Monte Carlo at tt, and `signoff run` runs it that way. A run at tt with the devices renumbered and `shifts` at 0 gives the same reach and the budget (`renumbered_devices_run_without_shifts`).

The testbench uses a new probe line, `* levsize: lv_span_now INSTANCE CELL`, which levsize replaces with the largest voltage across every pair of terminals of every sg13_lv device below that instance.

## Results on the schematic

The figures below come from `ngspice -b` on `build/fd/benches/cp1.sp`, rendered by `make views` from commit 51b18fc ("Time both cp1 switches in the bench and hold the proof to the pulsed gain"), with the corner's include from `build/fd/spice` and `build/fd/spice/cp1.sp`, one run a corner, two runs at a time. `cargo test --release --test proof_cp1` runs the same bench at every corner and gives the same figures. The cell is not drawn yet, so signoff has not run the bench on an extracted netlist.

| corner | `t_rst` (ps) | `iup_ua` | `idn_ua` | `k_up_ua_per_ps` | `k_dn_ua_per_ps` | `k_mismatch_pct` | `k_ideal_ua_per_ps` | `skew_on_ps` | `skew_off_ps` | `trim_need_ua` | `trim_reach_ua` | `trim_reach_ratio` | `lv_over_vdd_mv` | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 629.3 | 625.6 | 0.795 | 0.804 | -1.07 | 0.784 | -1.7 | 15.8 | 14.60 | 113.2 | 7.75 | 146 | 28.0 |
| ss_hot_low | 90 | 454.4 | 462.3 | 0.568 | 0.597 | -5.01 | 0.573 | -0.8 | 28.8 | 13.44 | 52.4 | 3.90 | 150 | 28.1 |
| ff_cold_high | 40 | 861.5 | 835.2 | 1.101 | 1.042 | 5.55 | 1.060 | -1.6 | 10.0 | 16.66 | 183.8 | 11.04 | 131 | 28.1 |
| sf_cold_split | 75 | 479.2 | 484.5 | 0.601 | 0.623 | -3.57 | 0.602 | 1.8 | 16.3 | 14.14 | 114.0 | 8.06 | 149 | 28.3 |
| fs_hot_split | 55 | 774.9 | 749.6 | 0.979 | 0.930 | 5.04 | 0.953 | -4.0 | 16.7 | 15.15 | 76.7 | 5.06 | 151 | 24.4 |

`trim_sense` is 1 and `balance_error_ua` is within 0.03 uA at every corner. The phase detector gain `k_pdcp_ua_per_ps` lies within 2 % of `k_ideal_ua_per_ps` at every corner, with ideal pulses of `t_rst` on `up` and `dn`.

The cell misses three aims. The UP and DN gains differ by up to 5.5 % (aim 5 %) at `ff_cold_high` and `fs_hot_split`, where about 3 points come from the static currents. The UP current stops 10 to 29 ps later than the DN current after the inputs fall (`skew_off_ps`), because the UP switch's gate rises slowly through its inverter's 2 um PMOS and its source drain follows the gate until the dump takes over. The extra UP charge shifts the balance point, which the trim's reach already includes. The outputs of both inverters overshoot the rails by up to 151 mV, while the bench's 10 ps input edges feed through their gate-to-drain capacitance, so an lv device sees more than `vdd` (`lv_over_vdd_mv`). With 40 ps edges the overshoot is still about 90 mV. Two proof tests hold these to 1 mV and 5 % and stand ignored as listed misses (`lv_devices_stay_within_vdd`, `pulsed_gains_agree`). On the extracted cell, in the CI run of commit a768c21, the gains differ by up to 14.0 % (`ff_cold_high`) and the overshoot reaches 250 mV, which the stretch rows `cp1_gain_match` and `cp1_lv_overshoot` print, while the trim reaches 2.94 to 10.1 times its need (row `cp1_trim_reach`).

Note that the trim's slope sets the offset loop's crossover at R1 times `trim_gm_us` times the integrator's 237.7 Hz, which is 77 Hz at `ss_hot_low` and 167 Hz at `ff_cold_high`. A crossover of a few hertz would need a slope near 10 uS, which cannot reach twice the need over a `vint` range of about 1 V.

The ungated trim also adds noise to `cpout` at every instant. A `.noise` run of the previous revision of the cell, whose trim is the same, at tt at the balance point, with both switches off, `cpout` loaded by R1 and C1 and R1 itself taken as noiseless, gives 7.8 nV/rtHz at 1 MHz and 39 nV/rtHz at 10 kHz, against 4.1 nV/rtHz from R1. The channel noise of the trim PMOS and of the sink mirror makes most of it (2.4 to 3.2 nV/rtHz each), then their flicker noise and the divider. Source degeneration of the trim PMOS would lower it, but it also lowers the reach: in one trial with 3.1 kOhm in each source, the reach at `ss_hot_low` fell to 34 uA. The noise of the pulsed sources is not part of this run.
