Design review
=============

The first table holds each finding of the design review of the plan, made before any design work by reviewers who had only the requirements and the plan. Each row gives the finding, its severity, what was changed, and the test or run that covers it now. A row that reads "open" names the part that is not built yet. That part stands on ``signoff/pending`` until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The VCDL span was sized at typical only. At ``ss_hot_low`` the fastest line was 0.876 ns, so the DLL can't lock.
     - fatal
     - The span is sized over every corner, with 0.8 ns reachable and a code step of margin on both sides.
     - ``levsize size`` fails unless the predicted reach margin is positive at every corner. ``tests/proof_vcdl.rs`` holds the predicted span at ``tt``, ``ss_hot_low`` and ``ff_cold_high`` against ngspice on the schematic within 15 %. Row ``vcdl_reach`` (``vcdl.reach_margin_ps`` at least 0) of the ``vcdl`` bench holds it at every corner on the extracted line.
   * - R2
     - The converter pair's off transistor reaches V_CE of 1.55 to 1.59 V at the cold corners with unbiased diode loads.
     - fatal
     - A standing bleed of about 20 uA in each hv PMOS load.
     - Open, issue to come (``cml2cmos`` and the ``op`` bench).
   * - R3
     - CP2's static phase error reaches about 7 ps at ``ss_hot_low`` with a ``t_rst`` taken at typical.
     - fatal
     - ``t_rst`` at most 60 ps at typical, CP2 mismatch within 2 % and skew within 1.5 ps, all taken at ``ss_hot_low``.
     - Open, issue to come (``cp2`` sweep and ``dll`` bench).
   * - R4
     - Plain CP2 mirrors lose up to 29 % at the top of the ``vctrl`` window at ``ss_hot_low``.
     - fatal
     - A replica-servoed CP2 and a window from 0.3 V to ``vdd`` - 0.35 V.
     - Open, issue to come (``cp2`` sweep, long ``dll`` runs at both window ends).
   * - R5
     - The CI time budget did not close once the extracted block runs four times slower than its schematic.
     - fatal
     - Two-run offset solve, ``pn`` at typical only, predicted start code, CPU time printed by every bench, budget re-planned from the first extracted ``fd``.
     - ``.ci/run`` prints the time of each step, and each bench prints its CPU time and equation count. With only the ``vcdl`` bench, ``.ci/run`` took 84 minutes on 2 cores at commit f8f6b94, 23.3 minutes after the first part of B7's fix, and 11.0 minutes with the ``vcdl`` and ``code_write`` benches at commit d71d643 (the README's table). The table must still be planned again from the first whole-block measurement, before the ``dll`` and ``am`` benches land. Open.
   * - R6
     - A code step of 69 ps exceeded the 66 ps of continuous range, so codes left gaps.
     - serious
     - An LSB of about 8 fF, and a code step of at most half the continuous range at every corner.
     - ``levsize size`` fails unless the predicted code step is at most 0.26 of the continuous range at every corner. Row ``vcdl_code_step`` (``vcdl.step_over_range`` at most 0.5) of the ``vcdl`` bench holds it at every corner on the extracted line, and the bench prints the smallest overlap. ``src/measure.rs`` is tested on its own.
   * - R7
     - An hv NMOS gate driven by ``vctrl`` barely conducts below 0.65 to 0.8 V, so the lower half of the window does not tune.
     - serious
     - The tuning element must have gain across the whole window, with the largest ``Kv`` at most three times the smallest.
     - The tuning element is the steered interpolator of ``doc/vcdl_plan.md``, driven through hv PMOS followers. ``levsize size`` fails unless the predicted Kv ratio is at most 3 at every corner. Row ``vcdl_kv_ratio`` (``vcdl.kv_ratio`` at most 3) of the ``vcdl`` bench holds it at every corner on the extracted line, with Kv taken 50 mV inside both window ends at codes 0, 8 and 15.
   * - R8
     - The DLL high-passed ``cpout`` at 4.4 MHz, 13 dB low at 1 MHz.
     - serious
     - Two loop speeds, tracking at 300 kHz or less with C2b joined at the same current.
     - Open, issue to come (short ``fd`` FM run at 1 and 2 MHz).
   * - R9
     - A trim gated by the DN pulses reached only about 5 uA at ``ff_cold_high``.
     - serious
     - The reach is sized at the shortest ``t_rst`` with a margin of two, for example an ungated +-20 uA part of the DN source.
     - Open, issue to come (``offset`` bench at ``ff_cold_high`` with +-5 ps skew).
   * - R10
     - An OTA offset sigma of 3 mV fails the 40-sample row about a quarter of the time.
     - serious
     - OTA offset sigma at most 2.4 mV.
     - Open, issue to come (``offset`` row, ``levsize check`` with a new seed).
   * - R11
     - A balanced mixer held at quadrature has no first-order AM response, so the AM reference was undefined.
     - serious
     - The mixer is held 18 degrees off quadrature, and the run is void unless its 10 MHz output stands 20 dB above the index-0 run.
     - Open, issue to come (``am`` bench and mixer reference).
   * - R12
     - ``cml_tail_half`` and ``cp2_mirror_quarter`` could pass unnoticed with a balanced input and a plain preset.
     - serious
     - The ``op`` bench holds the input at full level in both polarities. CP2's failure mechanism is worked out before its entry is added.
     - Open, issue to come (faults are added with the converters, the ``op`` bench and the DLL).
   * - R13
     - Followers biased at 1.5 mA each brought the total to about 33 mW.
     - serious
     - Followers at 0.4 mA or less, and a current table for every cell that sums to 17 mW or less at typical.
     - The current table is started with ``cml_stage`` in the equations module and its unit tests. The ``op`` bench is open, issue to come.
   * - R14
     - The sensitivity estimate was about 30 dB off.
     - serious
     - The plan states about -80 dBc/Hz at 1 MHz, nearly 60 dB from the paper.
     - Open, issue to come (``pn`` bench against levsize's prediction).

Second review
-------------

A second reading of the plan and the specification gave five more cases, found without simulation. Each case was then run in the shortest simulation that shows it where the part exists. Otherwise its rule was written into the part's description and its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Four single-pole CML stages can't delay 1.25 GHz by one period, because a stage lags at most a quarter period. With the sized ``cml_stage``, four stages reach 662 ps at tt with 225 fF on each output, where the swing is down to 0.30 of an unloaded chain.
     - fatal
     - ``cml_stage`` is sized at 0.2 mA and 0.38 V so that two cells make each VCDL stage. The VCDL is planned anew in ``doc/vcdl_plan.md``.
     - ``tests/review_cases.rs`` runs five chains of four stages at tt (0 to 225 fF, 10 cycles, about 6 CPU-s) and fails if any reaches 800 ps. The VCDL itself is open, not built yet.
   * - S2
     - ``en`` released between the reference and the delayed edge at ``ff_cold_high`` lets the PFD see the delayed edge first. ``vctrl`` then runs to the rail while the PFD seeks two periods.
     - fatal
     - The PFD's reset release is synchronised to the falling edge of the reference, and the ``dll`` bench releases ``en`` at several phases of the period, one of them between the two edges.
     - Open, not built yet (PFD and ``dll`` bench). The rule stands in the pending row ``fd:spec:dll_lock``.
   * - S3
     - An offset loop of reversed sense passes the two-run solve, because a linear solve finds an unstable balance as readily as a stable one.
     - serious
     - The ``offset`` run is void unless the first two runs show a restoring slope, and a swapped-sense case must fail. The integrator inverts, so a higher ``vint`` must give a higher mean ``cpout``.
     - Open, not built yet (``offset`` bench). The rule stands in the pending row ``fd:spec:offset``.
   * - S4
     - ``op.power_mw`` taken at DC misses the switching power of the converters, the PFD and the charge pumps, about 1.8 mW for 1 pF at 1.2 V and 1.25 GHz.
     - serious
     - At ``tt`` the ``op`` bench adds a clocked run from the predicted ``vctrl`` and prints the average power of both supplies over whole cycles in lock.
     - Open, not built yet (``op`` bench). The rule stands in the pending row ``fd:spec:power``.
   * - S5
     - The integrator resistor's distributed capacitance to substrate (RC/pi^2 of 0.25 to 2 us) outlasts the 32 ns confirming run on the extracted netlist, so the capacitor current does not show the loop at rest.
     - serious
     - The offset solve uses the mean of ``cpout`` minus the OTA summing node against the OTA's input current times R, not the capacitor current, and is checked once against a long run of a reduced model.
     - Open, not built yet (``integ`` and ``offset`` bench). The rule stands in the pending row ``fd:spec:offset_corners``.

VCDL plan review
----------------

Second-review case S1 changed the architecture of the delay line, so the new plan (``doc/vcdl_plan.md``) got the same review before it was built. A reviewer who had only the requirements and the plans ran small decks of the built ``cml_stage`` against it, and an ngspice exploration of the plan ran beside it. Both sets of failing cases are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The hard-switched interpolator does not follow the atan law. Its Kv ratio over the window reached 3.2 to 3.4 at ``ff_cold_high`` without degeneration, and 4.3 to 5.2 across codes 0 and 15.
     - fatal
     - The steering pair is degenerated (rppd, sized from the window at 1.32 V) and ``vref`` sits at 0.45 ``vdd``, below the middle of the window, where the interpolator is most linear. The predicted Kv ratio is 1.6 to 2.4 at every corner over codes 0, 8 and 15.
     - Row ``vcdl_kv_ratio`` at every corner on the extracted line, and the sizing's check of the predicted ratio.
   * - V2
     - The ``vctrl`` window is 0.43 V wide at 1.08 V and 0.67 V at 1.32 V, so one steering gain can't span the same weights at every ``vdd``.
     - serious
     - The steering degeneration is fitted so that the weight stays above 0.04 at the top of the window at 1.32 V, and the unit cap is fitted so that the largest code step is at most 0.26 of the smallest continuous range at every corner, which holds R6 at 1.08 V with margin.
     - Row ``vcdl_code_step`` at every corner on the extracted line, and the sizing's check of the predicted step.
   * - V3
     - The mixer's swing falls with the code, to 0.079 V at ``ss_hot_low`` code 15.
     - minor
     - A ``cml_stage`` (``XBUF``) ends the line and restores the swing before the converter, as ``cml_rx`` does on the reference path.
     - The ``vcdl`` bench measures every code through ``XBUF`` into a ``cml_stage`` load.
   * - V4
     - The line draws about 2.1 mA (7 mW), not the 1.9 mA of the plan.
     - minor
     - The plan states the measured figure, and the current table carries the line's tails.
     - The current table in the sizing. The ``op`` bench is open, issue to come.
   * - V5
     - With CP2 at 200 uA and C2 at 1 pF, the acquisition gain ``a`` reaches 0.063 to 0.069, above 0.05.
     - minor
     - C2's first cut is raised to about 1.4 pF when the DLL is sized.
     - Open, not built yet (the DLL). The rule stands in the pending row ``fd:spec:dll_lock``.
   * - E1
     - A bank of 5 to 8 fF units can't give 80 ps at code 0, because the bare cell runs 22 ps.
     - serious
     - A fixed cap_cmim of 5.5 by 5.5 um on each output, inside ``cap_bank``.
     - The ``vcdl`` bench and ``tests/proof_vcdl.rs``.
   * - E2
     - A shift of 1.3 V leaves the mixer tail nearly out of saturation at ``ss_hot_low``, because the steering NMOS needs 1.1 to 1.2 V of V_GS.
     - serious
     - The shift resistor is 30 um of rppd, which gives a shift of 1.43 to 1.57 V, and every device keeps at least 0.22 V of saturation margin.
     - ``tests/proof_vcdl.rs`` at ``ss_hot_low``, where a tail out of saturation would break the span.
   * - E3
     - At the cold corners with ``vctrl`` at 0.3 V, ngspice's operating point fails and its fallback leaves the off bank switches' drains near ``vcc``, which runs the line about 12 ps fast.
     - serious (for the measurement)
     - The bench starts balanced: the input source starts at its midpoint, every differential node and each level-shifter latch get an ``.ic`` (without ``uic``), and the bias nodes get nodesets. The code and ``vctrl`` are parameters changed with ``alterparam`` and ``reset``. The off drains then sit within 0.03 V of ground at code 0 at every corner, where the earlier held start left them at 0.14 to 0.20 V.
     - The ``vcdl`` bench prints ``drain_off_*_v`` at code 0 in every run.
   * - E4
     - When the code changes, an hv PMOS of ``code_shift`` sees up to 4.1 V for a moment at the 3.63 V corners. Its static levels stay within 3.63 V.
     - minor
     - Superseded by B1, which found the same overstress in DC and at power-up, and holds every hv gate at the kit's 3.3 V rating.
     - Fixed, see B1.
   * - E5
     - The extracted line ran about 100 ps (18 %) slower than its schematic at ``tt`` (665 against 565 ps at code 0, top of the window), because each cell output carries 9 to 31 fF of wiring. At ``ss_hot_low`` that would leave no code step of margin below 800 ps.
     - serious
     - The equations carry 18 fF of wiring on each cell output (``wiring_ff`` in the spec), so the fixed cap of each bank is sized smaller (4.19 um in place of 5.4 um). The proof test predicts the schematic with no wiring.
     - Row ``vcdl_reach`` on the extracted line at every corner. The 18 fF is taken from the extracted wiring of ``vcdl_stage`` and ``vcdl``.

Review of the built line and of the revised plan
------------------------------------------------

The signed-off delay line was run at corners that the lock does not list and through transients that its bench does not run, and the revised bench and budget sections of the plan were read by one more reviewer who had only the requirements and the plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ``ff_cold_high`` every cap-bank switch that is on sees V_GS of 3.63 V, and a code change drives a ``code_shift`` latch PMOS to V_SG of 4.12 V, because its drain undershoots to -0.49 V. The SG13G2 Process Specification (sections 2.4 and 2.5) rates hv gates at 3.3 V, and signoff does not judge device voltages.
     - serious
     - ``code_shift`` runs its latches and gate drivers from ``vrail``, one npn13G2 Vbe (0.56 to 0.80 V) below ``vcc``, with an hv NMOS bleed that needs no ``vdd``. Each pull-down's gate is driven by an lv inverter that turns it on fast and off slowly, so a latch node is never released while no latch PMOS holds it (the undershoot fell from 0.49 V to at most 0.14 V). Every hv device whose gate can see the rail is drawn at 0.6 um (NMOS) or 0.5 um (PMOS), the cap-bank switches included. Every bench with hv devices prints ``hv_gate_max_v``, and rows of 3.3 V hold it in the ``vcdl`` and ``code_write`` benches. ``code_shift`` now sits at the top level (D1), so the ``vcdl`` bench drives the switch gates 0.7 V below ``vcc``.
     - Rows ``vcdl_hv_gate`` and ``code_shift_hv_gate``, and ``code_shift_rail_drop`` (at least 0.35 V). In the sign-off run of commit 5db5205 on the extracted cells, the line's largest hv gate voltage was 2.30 to 2.96 V over every code, both window ends and a code change of 0, 15, 0, 7, 8 while the line runs, and the code path's was 2.55 to 3.01 V through power-up in either order and a write of every bit, with the rail 0.561 to 0.797 V below ``vcc``. ``tests/proof_vcdl.rs`` holds the line at code 15 to vcc - 0.7 V and the code path at code 15 to the rail worked out by hand from the kit table (2.601 V by hand against 2.593 V at tt), and ``tests/probes.rs`` holds the probes to hand figures in both orders.
   * - B2
     - At ff, ``vdd`` 1.08 V, ``vcc`` 3.63 V and -40 C the extracted line gives a Kv ratio of 2.961 against the limit of 3, and 3.14 with the schematic bias. The window narrows to 0.43 V there, and the locked corners pair ff only with 1.32 V.
     - serious
     - ``vref`` moves to 0.40 ``vdd``, and ``levsize size`` chooses the steering degeneration for the least worst predicted Kv ratio over every process at both ``vdd`` (1.08, 1.32 V) and both temperature extremes (-40 C with ``vcc`` 3.63 V, 125 C with 2.97 V), 20 cases, with the res, cap and hbt models that the locked corners give each process. The kit table holds the six settings of these that no locked corner measures. The sizing fails when any case breaks R1, R6 or R7, naming the case, and ``levsize size`` prints the worst of each.
     - The sizing's check (``sizing::tests::steering_holds_kv_at_every_extreme`` makes twice the degeneration fail R7 at ``ff_cold_low``). The predicted worst Kv ratio is 2.405, at ``ss_hot_high``. ``signoff sim signoff/fd.toml vcdl --corner ff_cold_high --at vdd=1.08`` at commit f9266e0 gave a Kv ratio of 2.601 (2.961 before), a reach margin of 34.9 ps, a code step of 0.370 of the continuous range and 2.96 V on the largest hv gate. levsize predicted 2.40 and 92 ps there, so its Kv ratio runs about 0.2 low and its reach about 57 ps high at the fast corners, and the sizing's check at the extremes holds less margin than it prints.
   * - B3
     - With CP2 at 200 uA and Kv from 100 to 310 ps/V, an acquisition gain ``a`` between 0.1 and 0.3 needs C2 at most 0.200 pF and at least 0.207 pF, and C2b of 30 pF leaves ``f_dll`` at 398 kHz.
     - serious
     - ``a`` between 0.07 and 0.35, C2 of about 0.2 pF counting every parasitic on ``vctrl``, ``vctrl`` observed through a buffer, C2b of about 45 pF, and ``a`` and ``f_dll`` printed by ``levsize size`` at every corner and code.
     - Open, not built yet (``fd_pdcp`` and the ``dll`` bench at every corner, against the printed figures).
   * - B4
     - Started in tracking from a predicted ``vctrl`` 8 ps off lock, the pull-in puts 15 to 44 uV per ps of 10 MHz on ``cpout``, so a discriminator as good as the paper's reads 18 to 33 dB.
     - serious
     - Acquisition runs before tracking, and the pull-in is removed by subtracting an unmodulated run from the same start or a straight-line trend over whole modulation periods. FM of 10 MHz deviation.
     - Open, not built yet (an ``am`` run with its start moved by 8 ps must move ``am.rejection_db`` by a few tenths of a dB at most).
   * - B5
     - At ``ss_hot_low`` a static error of +5.1 ps plus a join step of -1.5 ps read +4.0 ps over a 16-cycle window that straddled the join of C2b, so a CP2 with twice the allowed mismatch passed.
     - serious
     - ``dll.phase_error_ps`` is averaged over 40 cycles that all follow the join, the acquisition error over 16 cycles before ``track`` rises is printed and held at 5 ps too, and the buffer offset is held to about 5 mV.
     - Open, not built yet (both figures of the ``dll`` bench).
   * - B6
     - A balanced start of the ``dll`` bench would skip the supply ramp, where a converter load can carry no bleed before the bias is up, so row 5 would not be held through start-up.
     - serious
     - The ``dll`` bench starts from zero supplies with no initial conditions in the RF domain and ramps both supplies with ``en`` low.
     - Open, not built yet (``dll.vce_max_v`` at every corner).
   * - B7
     - The ``vcdl`` bench alone cost 785 to 2,400 CPU-s a corner on the extracted line, and ``.ci/run`` took 84 minutes on 2 cores against the limit of 60, before any bench of the whole block.
     - fatal
     - Every simulation solves with KLU, the ``vcdl`` bench starts balanced and settles for fewer cycles, and every bench prints its CPU time and equation count. The banks hold one switch of one finger and one square cap_cmim a bit, and every tail is drawn in two fingers of 10 um in place of four of 5 um, because the extraction writes each finger as an instance of its own with seven internal nodes of the PSP model. The extracted line came to 1,525 equations (3,439 before, 1,707 with four-finger tails), and it has 2,029 with the clamps of D6. ``code_shift`` left the line (D1). Stepping every code, or every ``vctrl`` point, inside one transient was tried and dropped (D2).
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit d71d643 with an empty HOME passed in 659 s. The ``vcdl`` bench took 103.8, 109.5, 124.5, 123.3 and 119.4 CPU-s at tt, ``ss_hot_low``, ``ff_cold_high``, ``sf_cold_split`` and ``fs_hot_split``, 580.5 in all against the plan's 600 (2,079 before), with every row of the line met. Two later CI runs of the same bench took 688 (commit c9ba4df) and 703 CPU-s (commit 7577a7c), so the budget is met in one run of three, and this part stays open. The sign-off run of commit 5db5205, which settled 6 and 10 cycles a code, had taken 746. With two-finger tails (commit 43bc5cc) the same deck ran side by side with the four-finger one on idle cores of this host at 152.1 against 170.6 CPU-s at tt and 160.3 against 175.4 at ``ss_hot_low``, 9 to 11 % less. The CI run of that commit took 833 s while three helpers' builds and simulations shared the machine, and the bench took 142.0, 151.9, 156.8, 163.3 and 114.5 CPU-s (728.6 in all). The CI runs of commits a768c21 and 7d51e86, with nothing else on the machine, took 900 and 864 s and the bench 582.4 and 558.9 CPU-s (104.0, 106.6, 126.7, 121.3 and 100.4 at tt, ``ss_hot_low``, ``ff_cold_high``, ``sf_cold_split`` and ``fs_hot_split`` in the second). The same tt deck took 110 CPU-s in one run and 171 in another on this host, so CPU-s here follow the machine's load more than the deck. With two-finger tails the budget is met in both CI runs that had the machine to themselves. The table must still be planned again from the first whole-block measurement. The README's table holds the CI runs.

The settling of the bench was measured again on the extracted line of commit 5db5205, whose banks hold one cap_cmim a bit, at every corner. Each code and ``vctrl`` point ran 14 cycles from the balanced start and printed the delay measured after 3 to 12 settling cycles (a local edit of the bench, not committed). A delay counts as settled from the first cycle after which it stays within 0.5 ps of its 12-cycle figure. ``ss_hot_low`` needs the most cycles at every code: 3 at codes 0 to 2, 4 at 3 to 5, 5 at 6 to 8, 6 at 9 to 12, 7 at 13 and 14, and 10 at code 15. The other corners need 3 to 6. The bench now settles each code for the cycles of ``ss_hot_low``, in place of 6 and 10.

The settling of the ``vcdl`` bench was measured on the extracted line at every corner, in runs of 15 cycles a point that printed the delay measured after each of 2 to 12 settling cycles. Two starts ran side by side on the design of commit f8f6b94 with KLU: the held start of that commit, and the balanced start of B7 (an ``.ic`` on every differential node and latch, nodesets on the bias nodes). The balanced start comes within 0.5 ps of its own 12-cycle delay after 6 cycles at every corner and code, except codes 13 to 15 at ``ss_hot_low``, which need 9 to 10 cycles (0.41 ps at code 15 after 10). Codes 11 and 12 there need 7 cycles to come within 0.3 ps, so the bench settles for 6 cycles, and for 10 at codes 11 to 15. A first try that also put ``.ic`` on the bias nodes still moved by 0.16 ps a cycle after 12 cycles at tt, so the bias nodes keep nodesets.

The settling rule first set for B7 held every delay within 0.5 ps of the held start's 12-cycle figure. That is missed at three corners, by up to 0.62 ps at ``ff_cold_high``, 0.69 ps at ``sf_cold_split`` and 1.95 ps at ``ss_hot_low`` (the bench as CI ran it at commit d9002c2, against the held runs), because the held figure has not settled. Against the balanced start's own 12-cycle figure the same run is within 0.41 ps at every corner. At ``ss_hot_low`` the held delay of code 15 still moved by 0.76 ps over its last two cycles. At ``ff_cold_high`` a held run of 60 cycles at code 0 settled at 539.36 ps against 539.78 ps from the balanced start, because the held start leaves the off switch drains at 0.18 V through all 60 cycles, where the balanced start puts them within 0.03 V of ground. Those drains have no DC path but the off switch, so each start keeps its own level through a run.

Changes after the second review
-------------------------------

The fixes of B1 and B7 changed the plan's partition and its ``vcdl`` bench (D1, D2), and later work on the line, the detector and the pumps found five faults of the plan (D3 to D7). Each is entered here as a finding in the form of the tables above, against the requirements and the plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan places ``code_shift`` inside ``vcdl`` and asks it to write a bit within one input cycle (800 ps), so that the ``vcdl`` bench can step every code inside one transient. A shifter that keeps every hv gate within 3.3 V writes bit 3 (18 switch gates of 8 by 0.6 um and 228 fF of wiring) in 0.73 to 1.81 ns up and 0.94 to 2.07 ns down, and its extraction adds 837 equations, which would bring the line to 3,931.
     - serious
     - ``code_shift`` moves to the top level ``fd``, and ``vcdl`` takes the switch gates on ports ``g0`` to ``g3``. ``code_shift`` keeps its own ``code_write`` bench on its extracted netlist, with rows for its hv gate voltage and its rail drop. Its write times and the lv overshoot are printed by stretch rows, because they are missed.
     - Rows ``code_shift_hv_gate`` and ``code_shift_rail_drop``; stretch rows ``code_shift_write_up``, ``code_shift_write_down`` and ``code_shift_lv_overshoot``. The one-cycle write is out of reach, see below.
   * - D2
     - The ``vcdl`` bench was to step every code inside one transient for each ``vctrl`` point, three cycles a code after ten settling cycles. After a code change the line needs 6 to more than 10 cycles to come within 0.5 ps of a run of that code alone, because the drains of switches that turn off keep the charge that the switch injects and have no DC path but the switch. With three cycles a code, the stepped delays lay up to 18.7 ps (tt), 7.0 ps (``ff_cold_high``) and 414 ps (``ss_hot_low``, where code 8 at the bottom of the window missed a crossing of the output) from the runs of each code alone.
     - serious
     - The ``vcdl`` bench keeps a run of its own for each code and ``vctrl`` point, from the balanced start of B7, measures one rising and one falling edge after the settling cycles (two cycles in place of three), and adds one run that steps the code 0, 15, 0, 7, 8 while the line runs, for the V_CE and hv gate probes alone. The stepped deck stays as a study (``benches/vcdl_stepped.sp``, run by ``scripts/vcdl_stepping`` beside a bench run).
     - The ``vcdl`` bench's rows on the extracted line, at 558.9 to 728.6 CPU-s over the five corners in seven CI runs, against the plan's 600 (B7).
   * - D3
     - The plan treats the DLL as a first-order loop that removes a fraction ``a`` of the error each cycle. The line's delay follows a step of ``vctrl`` with about 0.57 of the error left after each cycle (tt, code 10, 0.3 to 0.85 V, from the run above), because ``vctrl_shift`` drives the steering gates through its followers and 30 um of rppd. With that second pole, ``a`` = 0.35 gives complex closed-loop poles of magnitude 0.85 a cycle, where a first-order loop leaves 0.65, so acquisition rings and takes longer than the plan's 60 cycles.
     - serious
     - None yet. The DLL is not built. Either ``vctrl_shift`` is made faster (more current through less rppd, which the trial above shows moves the pole to about 0.4 a cycle) or levsize's prediction of ``a`` and of the acquisition carries the pole, and the acquisition window of the ``dll`` bench is set from it.
     - The ``dll`` bench's acquisition error over 16 cycles before ``track`` rises (not built yet).
   * - D4
     - R3 holds ``t_rst`` to 60 ps at typical so that CP2's mismatch leaves little static error, but the pumps must follow pulses that short. The drawn ``pfd`` gives pulses of 44 to 104 ps on its extracted cell that peak at 0.73 to 0.94 V, and the schematic ``cp2``, whose UP and DN drivers are matched chains of a NAND and three inverters, follows no pulse shorter than 57 ps (ff_cold_high) to 129 ps (``ss_hot_low``). In lock CP2 would then deliver no charge, and the DLL would have a dead zone around its lock point. ``cp1``, driven through a single stage, follows 40 ps pulses on its schematic.
     - serious
     - None yet. Either ``t_rst`` is set above the pumps' shortest pulse at every corner, which CP2's mismatch of 0.2 to 0.3 % allows (0.3 % of 150 ps is 0.45 ps of static error, against the 1.8 ps that R3 budgets at 2 %), or CP2's drivers are cut to one stage as in ``cp1`` with the skew held some other way. The first reopens R3's bound on ``t_rst``, so it must be entered again before it is used.
     - The bench of ``pfd`` with ``cp2`` for ``cp2.static_error_ps`` (not built yet).
   * - D5
     - The two flops of the drawn ``pfd`` fire 15 to 20 ps apart on its extracted cell (the UP flop node carries about 14.5 fF of wiring, the DN node 11.5 fF), so DN is that much wider in lock. The DLL locks where CP2's charges balance, so such a skew moves the lock point by about as much, three to four times row 1's 5 ps.
     - serious
     - None yet. The two flops must be drawn as mirror images with equal wiring, which the generic row layout does not do, and the ``pfd`` bench should print the difference of the UP and DN widths in lock.
     - Stretch rows ``pfd_reset_typical`` and ``pfd_reset`` print the wider pulse; the skew itself is not printed yet.
   * - D6
     - A bit off through the supply ramp keeps its switch drain near ``vcc``, so turning it on pulls the mixer outputs down and ``XBUF`` reaches 2.11 V V_CE.
     - fatal
     - Diode-connected hv NMOS clamp on every switch drain.
     - Row ``vce_vcdl_powerup``.
   * - D7
     - Away from its own bench the drawn ``pfd`` loses edges at the slow corners and gives no pulse near lock with both pumps attached, and ``cp2``'s servo oscillates at ``sf_cold_split``.
     - serious
     - None yet.
     - The ``dll`` bench (not built).

The one-cycle write was tried four ways on the schematic ``code_shift``, with bit 3 loaded as above and all four bits written at once. The hv devices at ``ss_hot_low`` drive only 24 uA/um (NMOS at ``vdd``), 166 uA/um (NMOS at the rail) and 71 uA/um (PMOS at the rail), so every stage of the taper takes about 0.4 ns there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Write up / down at ``ff_cold_high`` (ns)
     - Write up / down at ``ss_hot_low`` (ns)
   * - latch of 20 um pull-downs and 4 um PMOS, taper of 4/2, 30/12 and 100/40 um, npn rail
     - 0.79 / 0.86
     - 1.98 / 2.15
   * - as built: slow-off gate drivers, 10 um pull-downs, 1 um latch PMOS, taper of 4/2, 20/8 and 100/40 um
     - 0.73 / 0.94
     - 1.81 / 2.07
   * - as built with an ideal rail 0.6 V below ``vcc``
     - 0.83 / 0.97
     - 1.87 / 2.22
   * - tapers of 3/1.5, 15/6, 75/30 um and of 4/2, 24/10, 150/60 um
     - not run
     - 2.13 to 2.27 / 2.29 to 2.46

The second row is the ``code_write`` bench on the extracted ``code_shift`` in the sign-off run of commit 5db5205. The others come from a schematic deck with the same load that was not committed, and the first of them let the latch undershoot put 3.32 V on a latch PMOS. None reaches 800 ps at ``ss_hot_low``. The rail that B1 allows there is at most 0.2 V higher than the built one, and the ideal rail shows that the rail is not what limits. The lv gate drivers see 76 to 114 mV past ``vdd`` in the same run, while the 20 ps input edge of the bench feeds through their gate-to-drain capacitance; with 100 ps edges the schematic gave 34 to 46 mV. That breaks the project's rule that every lv device stays within ``vdd``, and it stays printed by its stretch row.

The stepping study ran on the extracted line of commit 0a1eddd (the cells of commit 5db5205) at tt, ``ss_hot_low`` and ``ff_cold_high``, beside runs of each code alone. A settling run at ``ss_hot_low`` with the bottom of the window, which printed the delay after each cycle following a code change, gave 991.8, 1005.4, 1009.0, 1010.3 and 1010.9 ps one to five cycles after code 0 became code 8 (1011.6 ps alone), and 872.5, 869.2 and 863.6 ps two, three and ten cycles after code 15 became code 1 (856.8 ps alone). Gate edges of 600 ps in place of 50 ps left code 1 at 859.9 ps after ten cycles. Four times the current in ``vctrl_shift``, with a quarter of its shift resistor, did not change how code 8 settled.

Stepping ``vctrl`` inside one run for each code was tried next, on the cells of commit 9a2cabc: each code settled at the bottom of the window as before, then ``vctrl`` stepped over 50 ps to each further point and the line settled for two cycles before the next measurement. That run (signoff sim of the ``vcdl`` bench, all five corners) took 78.6 to 99.3 CPU-s a corner, but its top-of-window delays lay 38.5 ps (tt), 54.8 ps (``ss_hot_low``) and 24.4 ps (``ff_cold_high``) from the runs of each point alone. A run that printed the delay after each cycle at tt, code 10, with ``vctrl`` stepped from 0.3 to 0.85 V, gave errors of 37.1, 11.8 and 3.9 ps two, four and six cycles after the step, against its delay nine cycles after it. ``vctrl_shift`` sets that pace, because its followers drive the steering gates through 30 um of rppd. In the same deck with four times its current and a quarter of its resistors (an edit of the extracted netlist, which also moved ``sctrl`` by 0.6 V) the errors fell to 7.0, 1.2 and 0.2 ps, still too slow for the bench. The settling of a balanced start does not come from ``vctrl_shift``: at ``ss_hot_low``, code 15, the delay after 5 to 12 cycles moved by the same steps with either shift, the two runs staying 1.9 to 2.0 ps apart throughout. The bench keeps a run for each point (D3 takes up what the slow ``vctrl`` response means for the DLL).
