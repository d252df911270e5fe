Design review
=============

The plan was reviewed before design work by reading it against the specification, with
concrete cases worked by hand. A second reading of the plan added cases R1 to R3. Each row
names the failing case, its severity, the fix that the design carries and the run that
covers it. A run marked pending has not been made yet and stands in the project's pending
list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Precharge and converter both drive ``vlo`` at hand-over, so ``vlo`` reaches 0.48 to
       0.54 V and the drains about 1.55 V.
     - serious
     - The precharge conducts only while a level detector finds ``vlo`` below ``vref_lo``
       less about 15 mV. Start code 3 LSB. Tank nodes are held under 1.32 V over the whole run.
     - loop bench, ``drain_peak_v`` at every corner and both band ends
   * - DR2
     - A current-limited precharge cannot land in the window over a 1.56 to 1 spread of VCO
       load, and a timed kick misses the window.
     - serious
     - The detector switches the precharge, and its first trip fires a 150 ps kick on
       ``lo_p``, repeated only if no divider clock follows within 10 ns.
     - loop bench ``t_osc_ns`` (row ``startup``) at every corner, and the start-up bench from
       ``vlo`` preset to 0, 0.2 and 0.3 V
   * - DR3
     - The converter is weakest at slow, 1.0 V and 85 C, where the full code leaves ``vlo``
       at 0.30 to 0.34 V.
     - serious
     - Corner slow_hot joins CI, and the switches are sized there. Power-down is judged at
       fast_cold raised to 85 C.
     - converter bench at slow_hot, and every loop row at slow_hot and fast_cold
   * - DR4
     - The DCM step exceeds the reference window less the offsets, so the counter toggles and
       puts sidebands near -28 dBc at the toggle rate.
     - serious
     - A 50 mV reference window, filtered comparator inputs, 4 mV offsets at 3 sigma, and the
       row ``code_changes`` at most 0. See also R2.
     - loop bench ``code_changes`` at every corner and both band ends
   * - DR5
     - The comparators sample the ripple at a fixed phase, near its trough.
     - serious
     - An RC low-pass of about 100 MHz in front of each comparator, so that it judges the mean.
       ``works`` asks for the mean inside 0.33 to 0.41 V.
     - loop bench prints ``vlo_edge_offset_mv``; the delayed-clock rerun is pending
   * - DR6
     - The spur budget left out amplitude modulation, which gives -37 to -39 dBc for 25 mV of
       ripple.
     - serious
     - Ripple under 10 mV peak to peak at every code through switch-limited transfer and
       antiphase cells. The spur figure counts AM and PM, and the phase-only sideband is
       printed beside it.
     - supply-transfer bench, and loop bench ``spur_610_pm_dbc`` and ``spur_1220_pm_dbc``
   * - DR7
     - Spurs read at fixed 610 MHz and 1.22 GHz offsets miss the real sidebands at the band
       ends.
     - serious
     - Sidebands are read at f0 plus or minus f_sw and 2 f_sw, with f_sw measured in the run.
     - measurement test with a 2.64 GHz carrier and -40 dBc sidebands at 660 MHz
   * - DR8
     - A restart from ``.ic`` cannot restore the co-simulated counter, so the record starts at
       the reset code.
     - serious
     - The wake run stops at 250 ns and the same transient resumes for the 150 ns record.
     - loop bench ``code_changes`` and ``settled_code``
   * - DR9
     - A loop run was estimated at 8 to 23 CPU-minutes, which would overrun the CI budget.
     - serious
     - The loop run is timed first. Driver stages are single instances with ``ng`` and
       ``m``, only the needed nodes are saved, and the loop bench integrates with the
       trapezoidal rule at reltol 1e-3 with KLU.
     - CPU time of each loop run, in the README
   * - DR10
     - A band change while running moves ``vlo`` out of the window for 26 to 39 ns.
     - minor
     - The band is changed while ``en`` is low or one LSB at a time.
     - pending, the model's long sequences and one transistor run as a make target
   * - R1
     - A second wake without ``rst_n`` keeps the released precharge and the old code, so the
       LO may never restart, or it restarts at a code that lifts ``vlo`` too high.
     - serious
     - ``en`` low loads the start code, re-arms the precharge and clears the decision count
       asynchronously in the logic, so every wake behaves like the first.
     - rewake bench, rows ``rewake_wakeup``, ``rewake_start_code`` and ``rewake_drain_peak`` at
       slow_hot and fast_cold
   * - R2
     - The step from code 2 to code 3 is about 57 mV at 1.2 V, so a band between the ends can
       find no code inside the window and toggle.
     - serious
     - A fifth converter module of half an LSB, run in antiphase like the others. The code
       is 5 bits in half-LSB units and the start code is 6. The counter steps a whole LSB
       while the precharge is armed after a wake and a half LSB afterwards.
     - pending, a sweep of all 32 band codes at fast_cold with comparator offsets
   * - R3
     - Frequency coverage is judged on the schematic while the specification asks for the
       extracted core.
     - serious
     - A configuration of kind analog for ``vco_core`` with DRC, LVS and both coverage rows
       on the extracted netlist.
     - pending until the core is drawn
