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
     - Open, issue to come (``vcdl`` bench). The stage delay that the span is built from is compared with ngspice at ``tt`` and ``ss_hot_low`` by ``tests/proof_cml.rs``.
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
     - ``.ci/run`` prints the time of each step. The benches are open, issue to come.
   * - R6
     - A code step of 69 ps exceeded the 66 ps of continuous range, so codes left gaps.
     - serious
     - An LSB of about 8 fF, and a code step of at most half the continuous range at every corner.
     - Open, issue to come (``vcdl`` bench, smallest overlap).
   * - R7
     - An hv NMOS gate driven by ``vctrl`` barely conducts below 0.65 to 0.8 V, so the lower half of the window does not tune.
     - serious
     - The tuning element must have gain across the whole window, with the largest ``Kv`` at most three times the smallest.
     - Open, issue to come (``vcdl`` bench, ``Kv`` at both window ends).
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
     - The ``offset`` run is void unless the first two runs show a restoring slope (a higher ``vint`` gives a lower mean ``cpout``), and a swapped-sense case must fail.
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
