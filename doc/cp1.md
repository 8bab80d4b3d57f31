# Charge pump CP1

The `cp1` cell drives the discriminator output `cpout` from the PFD's `up` and `dn` pulses and carries the trim that the offset loop steers. It is built from 18 sg13_lv MOSFETs and 3 rppd resistors and runs from `vdd`. It needs no bias port.

An rppd from `vdd` into a diode-connected NMOS sets a reference of about 80 uA. An NMOS source of eight times its width and the same length copies it to the DN current, and an equal NMOS copy feeds a diode-connected PMOS whose source of eight times its width gives the UP current. Both currents are switched where they reach `cpout`: the PMOS source through a PMOS switch and the NMOS source through an NMOS switch, both of minimum length. The UP switch is driven by one inverter (`upb`), and the DN switch by a pass gate that is held on, so each input passes a single stage. A chain of inverters does not fit, because one sg13_lv inverter stage at a fanout of one takes 26 ps at tt, and a 40 ps pulse does not reach full swing through two of them at `ss_hot_low`. Each bias line is held by a MOS capacitor of 160 um2, because every switch edge moves a source drain by about half of `vdd`, and through the source's gate overlap that kick would move the bias line for about a nanosecond and make the charge of a pulse depend on its width.

The trim flows all the time (design review, R9), because a trim that flows only during DN pulses is scaled by `t_rst` / T. A PMOS on `vint` feeds an NMOS mirror that sinks from `cpout`, so the sink grows as `vint` falls. An equal PMOS whose gate sits on a divider tap at 0.33 `vdd` sources a standing current into `cpout`. The two balance near `vint` = 0.36 to 0.42 V, and across the integrator's output range (0.1 V to `vdd` - 0.1 V) the average current out of `cpout` moves by at least 64 uA either way of that point. The two PMOS devices share their size and their source at `vdd`, so their mismatch enters once and a change of vdd or process moves both.

The reference follows `vdd` and the rppd corner, so the pulsed currents spread from 462 uA at `ss_hot_low` to 879 uA at `ff_cold_high`. The trim's own currents follow the same process and supply, so its reach spreads too, and it is smallest at `ss_hot_low`. In every run in lock, no sg13_lv device sees more than `vdd` across two terminals (`lv_over_vdd_mv` is 0).

| port | direction | meaning |
|---|---|---|
| `up` | in | UP pulse from the PFD, active high at `vdd` levels |
| `dn` | in | DN pulse from the PFD, active high at `vdd` levels |
| `vint` | in | integrator output; a lower `vint` sinks more from `cpout` |
| `cpout` | out | pump output, loaded by R1 to VCM and C1 in `fd_pdcp` |
| `vdd`, `vss` | supply | |

The `up` input loads the PFD with the inverter (2 um PMOS and 3 um NMOS), and `dn` with the pass gate (2 um each) and, through it, the 3 um DN switch.

## Sizes

The sizes are read from the `[cp1]` table of the spec. The reference copies take the length of the sources, and the switches and drivers take the shortest length.

| devices | size |
|---|---|
| reference rppd `XR0` | 1 um by 38.2 um |
| reference diode `XMR`, NMOS copy `XMP` | 16 um in 2 fingers, 0.5 um long |
| DN source `XMD` | 128 um in 16 fingers, 0.5 um long |
| PMOS diode `XPR` | 30 um in 3 fingers, 0.5 um long |
| UP source `XPU` | 240 um in 24 fingers, 0.5 um long |
| DN switch `XSD`, UP switch `XSU` | 3 um and 6 um, 0.13 um long |
| UP inverter `XIP`, `XIN` | 2 um PMOS and 3 um NMOS |
| DN pass gate `XTN`, `XTP` | 2 um each |
| bias capacitors `XCN`, `XCP` | 40 um in 4 fingers, 4 um long |
| trim and standing PMOS `XPT`, `XPB` | 28 um in 4 fingers, 2 um long |
| trim sink mirror `XNT`, `XNK` | 16 um in 2 fingers, 4 um long |
| divider rppd `XR1`, `XR2` | 2 um wide, 51.5 um and 25 um long |

## Testbench

`benches/cp1.sp` drives `up` and `dn` with ideal pulses of `t_rst` at half height every 800 ps and holds `cpout` at 0.6 V with an ideal source, so the average current out of the cell is read directly. It takes `t_rst` from the corner's supply and temperature (40 ps at `ff_cold_high`, 60 ps at tt, 90 ps at `ss_hot_low`, 75 ps at `sf_cold_split` and 55 ps at `fs_hot_split`). It first measures each source with its switch held on, less the trim's current, then sweeps `vint` with both switches off, and runs both pulses in lock at each end of the `vint` range and at the balance point, averaging over three whole cycles after three settle. At the balance point it then lengthens the UP pulse by 10 ps, and separately the DN pulse, and averages the same three cycles. Averaging cycles 8 to 13 instead changes the gains by less than 0.2 %.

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
| `lv_span_v`, `lv_over_vdd_mv` | largest voltage across two terminals of any sg13_lv device over the three runs in lock, and its excess over `vdd` |

The imbalance is estimated from the kit's local variation, one device at a time. Each device is shifted by one sigma of its threshold (`delvto_mm`), its mobility (`factuo_mm`) and its length (`dl_mm`), each rppd by one sigma of its sheet resistance (`smm_rsh`), and the squared changes of the average current are summed. The pulsed parts are shifted in the transient in lock and the trim in the operating point. A Monte Carlo of 40 samples with seed 7 on the kit's mismatch models, run at the balance point, gives 3.21 uA at 3 sigma at tt against the bench's 3.77 uA, 4.06 uA at `ff_cold_high` against 4.46 uA, and 3.08 uA at `ss_hot_low` against 3.72 uA. The test `imbalance_matches_a_monte_carlo` repeats the comparison at tt.

The mismatch runs address the devices by their schematic names. An extracted netlist renumbers its devices, so there the bench must run with the parameter `shifts` set to 0. It then skips the shifts, prints `imbalance_3sigma_ua` as 0 and leaves that term out of `trim_need_ua`, and the imbalance must come from mismatch samples instead, where each sample's own imbalance moves its balance point and its reach. A run at tt with the devices renumbered and `shifts` at 0 gives the same reach (`renumbered_devices_run_without_shifts`).

The testbench uses a new probe line, `* levsize: lv_span_now INSTANCE CELL`, which levsize replaces with the largest voltage across every pair of terminals of every sg13_lv device below that instance.

## Results on the schematic

The figures below come from `ngspice -b` on `build/fd/benches/cp1.sp`, rendered by `make views`, with the corner's include from `build/fd/spice` and `build/fd/spice/cp1.sp`, one run a corner. The cell is not drawn yet, so signoff has not run the bench on an extracted netlist.

| corner | `t_rst` (ps) | `iup_ua` | `idn_ua` | `k_up_ua_per_ps` | `k_dn_ua_per_ps` | `k_mismatch_pct` | `k_ideal_ua_per_ps` | `trim_reach_ua` | `trim_need_ua` | `trim_reach_ratio` | `lv_over_vdd_mv` | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 631.8 | 589.7 | 0.937 | 0.975 | -4.0 | 0.763 | 111.2 | 16.55 | 6.72 | 179 | 43.3 |
| ss_hot_low | 90 | 381.7 | 411.8 | 0.524 | 0.593 | -12.3 | 0.496 | 55.6 | 13.76 | 4.04 | 185 | 44.7 |
| ff_cold_high | 40 | 947.0 | 796.8 | 1.630 | 1.436 | 12.6 | 1.090 | 174.5 | 20.07 | 8.69 | 155 | 41.2 |
| sf_cold_split | 75 | 497.1 | 431.9 | 0.755 | 0.667 | 12.4 | 0.581 | 107.0 | 15.75 | 6.79 | 186 | 43.4 |
| fs_hot_split | 55 | 748.1 | 737.3 | 1.079 | 1.193 | -10.0 | 0.928 | 85.0 | 16.94 | 5.02 | 172 | 39.7 |

`trim_sense` is 1 at every corner. This cell misses three aims. The gains differ by up to 12.6 %, because UP and DN each gain 15 to 50 % over `k_ideal_ua_per_ps` by different amounts. The gate of the UP switch swings from -0.17 V to 1.38 V at tt, so an lv device sees up to 186 mV more than `vdd`. The bench takes about 43 CPU-s a corner.

Note that the trim's slope sets the offset loop's crossover at R1 times `trim_gm_us` times the integrator's 237.7 Hz, which is 70 Hz at `ss_hot_low` and 165 Hz at `ff_cold_high`. A crossover of a few hertz would need a slope near 10 uS, which cannot reach twice the need over a `vint` range of about 1 V.

The ungated trim also adds noise to `cpout` at every instant. A `.noise` run of the cell at tt at the balance point, with both switches off, `cpout` loaded by R1 and C1 and R1 itself taken as noiseless, gives 7.8 nV/rtHz at 1 MHz and 39 nV/rtHz at 10 kHz, against 4.1 nV/rtHz from R1. The channel noise of the trim PMOS and of the sink mirror makes most of it (2.4 to 3.2 nV/rtHz each), then their flicker noise and the divider. Source degeneration of the trim PMOS would lower it, but it also lowers the reach: in one trial with 3.1 kOhm in each source, the reach at `ss_hot_low` fell to 34 uA. The noise of the pulsed sources is not part of this run.
