Design review
=============

The plan was reviewed before design work by reading it against the specification, with
concrete cases worked by hand. A second reading of the plan added cases R1 to R3. After the
whole circuit first ran at every corner, its figures, netlists and waveforms were read again,
which added cases S1 to S10. Each row names the failing case, its severity, the fix that the
design carries and the run that covers it. A run marked pending has not been made yet and
stands in the project's pending list. A case that simulation showed to be wrong is marked so,
with the run.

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
     - loop bench prints ``vlo_edge_offset_mv``; ``make delayed-clock`` moved ``vlo_max_v`` by
       0.03 mV at typical and left ``works`` at 1 (integration notes, runs outside CI)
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
     - The wake run stops 215 ns after ``en`` and the same transient resumes for the 150 ns
       record.
     - loop bench ``code_changes`` and ``settled_code``
   * - DR9
     - A loop run was estimated at 8 to 23 CPU-minutes, which would overrun the CI budget.
     - serious
     - The loop run is timed first. Driver stages are single instances with ``ng`` and
       ``m``, only the needed nodes are saved, and the loop bench integrates with the
       trapezoidal rule at reltol 1e-3 with KLU, an 8 ps step limit and ngspice's default
       truncation tolerance, which XSPICE devices would lower.
     - CPU time of each loop run, in the README
   * - DR10
     - A band change while running moves ``vlo`` out of the window for 26 to 39 ns.
     - minor
     - The band is changed while ``en`` is low or one LSB at a time.
     - ``make band-steps`` (integration notes, runs outside CI): at the one-LSB step from band
       15 to 16, where every bit changes, ``vlo`` still leaves the window for 31 ns and falls
       to 0.325 V, so the case is not closed for that step. A jump while ``en`` is low re-wakes
       in 40 ns. The model's long sequences wait for the model.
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
     - not met at every band. The sweep of all 32 band codes at fast_cold with the window
       narrowed by 4.2 mV at each reference (``make band-sweep``, integration notes, Runs
       outside CI) settles with no code change at 29 bands, but at bands 8 to 10 the step from
       code 5 to 6 (at least 42 mV) is wider than the narrowed window, and the code toggles
       twice in the 150 ns record. Every other loop row holds there (``vlo`` 0.3369 to
       0.3925 V). The miss stands in the pending list.
   * - R3
     - Frequency coverage is judged on the schematic while the specification asks for the
       extracted core.
     - serious
     - A configuration of kind analog for ``vco_core`` with DRC, LVS and both coverage rows
       on the extracted netlist, and the loop benches of ``signoff/agrilo.toml`` simulate the
       extracted core.
     - ``signoff run signoff/vco_core.toml``: DRC, LVS and both coverage rows on the
       extracted core at every corner, with ``lo_buffer``, which the coverage bench carries
       as its load, drawn and extracted too.
   * - S1
     - The 2 f_sw ripple of the two antiphase cells puts the amplitude sideband at 1.22 GHz
       offset at -39.8 dBc at fast_cold, band 31, and 7 of 8 loop runs miss -45 dBc.
     - serious
     - Four-phase converter: I and Q at LO/4 from a Johnson ring, two phase generators and
       four cells per module. The Q pair cancels the I pair's 2 f_sw ripple, which is under
       0.6 mV at code 31 in the converter bench.
     - loop rows ``spur_610`` and ``spur_1220`` at every corner, with the phase-only
       sidebands beside them; converter bench ``ripple_2fsw_mv`` and ``ripple_4fsw_mv``
   * - S2
     - The smallest cycle at the slow corners swings only 2.09 to 2.42 times ``vlo``, and
       slow_hot, band 31 would keep about 0.02 of margin over 2.5 once the kicks stop.
     - serious
     - The gate bias current now comes from a reference loop that forces ``vref_lo`` across a
       resistor, so the bias diode runs at the same current at the 1.0 V rail as at 1.2 V and
       the slow corners get 0.04 to 0.05 V more gate bias. The coupling share is about 0.72
       and the gate feed resistors 1.3 kohm.
     - loop ``works`` and ``swing_ratio`` at every corner; core bias bench
   * - S3
     - A run level of V_on + k ``vlo`` with k = 0.63 would drive the gates to 1.45 V.
     - wrong as a fix
     - Simulation showed that the swing peaks at a gate bias of 0.6 to 0.7 V, above which
       crowbar current grows and the swing falls, so the run level V_on + k ``vlo`` (0.85 V)
       is never needed. With k near 0.5 the best swing at slow_hot, band 31 was 2.40 (scratch
       sweep of the core with an ideal bias source, schematic). The design keeps k near 0.72
       and a fixed bias current; the gate peaks at 1.24 V at slow_cold and 0.41 V.
     - coverage ``stress_v`` at every corner (row ``device_stress``)
   * - S4
     - Bank switches exceed 1.32 V: off, the tank swing rides on the rail; on, the common
       mode pulls the switch nodes to -0.28 V.
     - serious
     - Switch nodes biased from a filtered copy of ``vref_lo`` in both states, so they sit
       near ``vlo`` without loading it and add no pushing. Each switch gate is fed through
       about 5 kohm with a local MIM capacitor, so it neither rises above the rail nor
       depends on the driver of the band pins. Switches of 36 um per unit for the on-drive at
       slow_cold.
     - project row ``device_stress`` on coverage ``stress_v``, at every corner, both band
       ends and both supply ends
   * - S5
     - The coverage margin is smaller than the layout shift.
     - serious
     - A wider bank (7 um units), and the fixed capacitor set on the extracted core. The
       first extraction shifted 2.6 to 2.8 percent at code 31 and 5.4 to 5.9 percent at code
       0. The second extraction, with the transistors at ``pre_layout=0``, ran about 1 percent
       above the schematic, and C1 went from 20 to 23.4 um: 72 MHz of margin at the bottom of
       the band and 87 MHz at the top.
     - configuration ``vco_core``, rows ``coverage_low`` and ``coverage_high`` on the extracted
       core at every corner
   * - S6
     - With I and Q on both edges of LO/2, one divider stage always rests in evaluate and
       power-down reaches about 43 uA.
     - serious
     - Every flip-flop has a reset from ``en`` that holds its output low, so every clock rests
       low.
     - ``pdown`` at fast_cold and 85 C; the ring preset in each state (make target, outside CI)
   * - S7
     - I to Q spacing follows the duty cycle of LO/2.
     - minor
     - I and Q come from a Johnson ring clocked by the LO buffer, with balanced loads.
     - project row ``iq_spacing`` on divider ``iq_error_ps`` at every corner
   * - S8
     - CI cannot hold 45 minutes with four phases as they stand.
     - serious
     - The integration settings are taken from a measured error budget against a fine
       reference run: trapezoidal rule, 8 ps step limit, and ngspice's default truncation
       tolerance, which the logic's XSPICE devices would lower to 1. The wake span is 215 ns.
     - CPU time of each long run and the wall time of CI, in the README. The error budget
       against the fine reference run is in the integration notes and is met (LO -0.19
       percent, sidebands within 0.1 dB). The run times still miss their targets and stand in
       the pending list.
   * - S9
     - The leaf schematics are netlists drawn as symbol grids.
     - serious
     - Every leaf is drawn as a circuit diagram, and the netlist of each unchanged cell was
       compared device for device with the old one.
     - none; checked by reading each sheet
   * - S10
     - The start-up kick fires on a running tank every 25 to 33 ns at the slow corners.
     - serious
     - The kick is allowed only until the LO/16 clock has risen and fallen once after
       ``en`` (a flag that only ``en`` low clears), and that flag holds the kick timer empty
       as a level. A latch set by each kick holds the timer empty until ``vlo`` next falls
       under the trip, so a kick that works is never repeated. The LO buffer holds its output
       low until the first kick, so the divider sees no edge while the tank is idle.
     - project row ``late_kicks`` at every corner
