# Model notes

The real-number model in `model/` describes the loop by its currents into `vlo`. Each block is a module that gives its current from `vlo` and its own state, and the top integrates

C_out dvlo/dt = I_converter + I_precharge - I_VCO

with a 10 ps step (50 ps in the long sequences, where 20 bursts gave the same wake times within 0.2 ns as with 20 ps). The counter is the real `rtl/dcm_ctrl.sv`, clocked by the model's LO/16. Every parameter comes from block decks that the model bench runs at the same corner, and `model/parameters.sv` refuses a file that misses one.

| module | equations | parameters, from |
|---|---|---|
| `vco_model` | 1/f^2 linear in the band code between codes 0 and 31, piecewise linear in `vlo` through 0.33, 0.37 and 0.41 V; the frequency follows a `vlo` step at once by the fast pushing and then settles to the static curve as a first-order lag; the current is interpolated the same way, falls in proportion to `vlo` under 0.33 V and builds up with the swing after the kick | `f_b*_v*`, `i_b*_v*`, `i_idle_v330` (`vco.sp`), `push_fast`, `tau_push` (`vco_settle.sp`, a 60 mV step of `vlo`), `t_build` (`startup.sp`) |
| `converter_model` | I = (vdd/2 - vlo) times the sum of the enabled modules' conductances; the slow-switching share of each module's resistance scales with 1/f_sw; ripple (peak to peak) = k I / (C_out f_LO) | `rout_m0` to `rout_m4` at a 2.44 GHz LO, `rout_full_f2200`, `rout_full_f2700` (`converter.sp`), `c_out` (`cout.sp`), `ripple_factor` (`ripple.sp`, code 8 into 50 ohm) |
| `window_model` | first-order input filter, decisions on the rising clock edge against each reference plus its measured offset | `trip_*`, `tau_filter` (`comparator.sp`) |
| `startup_model` | precharge current while `en`, `pre_en` and the detector are high; the detector lets go at its stop level and takes over again only under its restart level; the kick follows the first stop after its delay | `i_pre_low`, `i_pre_high`, `v_detect`, `v_restart`, `t_kick` (`startup.sp`, with the converter idle on `vlo` and 5 pF on `vref_lo`) |
| divider (in the top) | I follows the kick by 1.5 LO cycles and LO/16 by 2, then LO/16 toggles every 8 cycles; every stage rests while `en` is low | the first edges were read from the loop bench at every corner (one to three cycles) |

## Model bench

The model bench (`benches/model.py`, bench `model`) lists every leaf cell in `cell`, so that `$SIGNOFF_NETLIST` holds the extracted core and LO buffer and the schematic of every other cell. At each corner it starts the 250 ns transistor wake (`benches/model/wake.sp`, band 31, the rig and integration settings of the loop bench) and runs the block decks beside it, writes the parameters to `model_parameters.txt` in its run folder, runs the model's wake (`model/wake_bench.sv`) and reads both wakes with the loop bench's reader. The model's LO is its phase, so the reader sees a sine of it, and the model's ripple widens its `vlo` on both sides. It prints `model_wake_ns`, `transistor_wake_ns`, `wake_error_pct` (row `model_agreement`), the settled LO of both and `rout_full_ohm` (project row `converter_rout`, at most 18 ohm, the converter budget of the architecture note).

## Agreement

The model settles at the same LO as the transistors, within 1.2 MHz at every corner, but its wake is too short everywhere, so `model_agreement` is not met and stands in `signoff/pending`. In the final CI run (commit c43f9dd) the model bench gave 31.9 against 40.5 ns at typical, 105.2 against 157.2 ns at slow_cold, 75.4 against 125.5 ns at slow_hot and 19.4 against 44.2 ns at fast_cold (21.3, 33.1, 39.9 and 56.1 percent), and `rout_full_ohm` 6.70, 10.54, 10.26 and 6.66 ohm. Each model bench run took 20 to 24 minutes there. The attempts below are scratch runs of the model against 250 ns transistor wakes of `benches/model/wake.sp` at band 31 (extracted core and LO buffer, schematic cells, run on 2026-12-21 and 22 from the working tree of this revision).

| attempt | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| transistors (ns) | 40.5 | 157.2 | 125.5 | 44.2 |
| 1. start-up deck with 150 pF alone, static pushing (ns) | 27.8 | 117.3 | 80.0 | 31.6 |
| 2. start-up deck with the idle converter, precharge with stop and restart levels, first divider edges, fast pushing (ns) | 24.7 | 108.0 | 75.9 | 21.5 |
| 3. swing build-up after the kick (ns) | 31.9 | 104.3 | 76.0 | 19.4 |

What the model misses, read from the transistor wakes cycle by cycle:

- **Typical and fast_cold.** After the kick the transistors' `vlo` falls to about 0.26 V and the first two decisions are `below`, so the code climbs to 10 while the precharge is still armed, and `vlo` then rides at 0.40 to 0.41 V until the code steps back, with the ripple above 0.41 V until about 45 ns. The model's dip is shallower, it steps only to 8, and it never leaves the window from above.
- **Slow corners.** The transistors' LO runs 25 to 70 MHz above its static curve for about 100 ns after the kick, while `vlo` climbs with the code, and it decays only with `vlo` and the code already settled. The wake then ends on the 5 MHz criterion at 125 to 157 ns. The model's fast pushing, taken from a `vlo` step on a running tank, gives about a quarter of that excess, so its wake ends on the same criterion 50 ns sooner.
- **Why the slow corners' LO runs high.** A scratch VCO deck (core, LO buffer, tank and kick at 20 ns, as `vco_settle.sp`, but with `vlo` ramped from 0 to 0.37 V over 5 to 9 ns after `en`, as the precharge does) gave an LO 148 MHz above its settled value at 25 ns at slow_cold, decaying with a time constant of about 30 ns (58 MHz at 50 ns, 12 MHz at 100 ns, 4.8 MHz at 130 ns), and only 6 MHz at typical, gone within 10 ns. The gate bias starts about 30 mV off in that run. With `vlo` held at 0.33 V from the operating point, as in `vco_settle.sp`, the LO settled within 20 ns of the kick. A scratch copy of the model with this excess added as one decaying term (148 MHz and 30 ns at slow_cold, read from that deck; 60 MHz and 30 ns at slow_hot, not measured) gave wakes of 139.1 ns at slow_cold and 107.8 ns at slow_hot, 11.5 and 14 percent short, and left typical and fast_cold unchanged. The committed model and bench do not have the term yet.
- **Start-up detector.** The precharge detector's levels depend on what loads `vlo` and `vref_lo` in the first nanoseconds after `en`. With 150 pF alone on `vlo` it let go at 0.3975 V at typical, with the idle converter at 0.351 V, and in the macro at 0.337 V.

## Failures

- **A name printed twice.** The first four-corner run of the model bench stopped at every corner in the start-up deck, because a `meas` and an `echo` both printed `v_restart`, with different digits, and the reader refuses a name printed twice. The measured vector now has a name of its own (`v_restart_at`, and `t_kick_at` for the same reason).
- **Converter readings still settling at 1.0 V.** The bootstrapped switch gates of the converter take about 20 switching periods to settle from a cold start, and with short windows the module readings at slow_cold and slow_hot drifted by more than the deck's 2 percent check. The first segment now warms up for ten switching periods and the later ones for four and three.
- **Idle load read too early.** The VCO deck first read the idle pair's current 3 ns after `en`, before the core's gate bias had come up, which gave about 0.04 mA against about 2 mA before the kick in the macro at typical. It now reads 11 to 13 ns after `en`.
- **Sequence records stamped two cycles early.** The long-sequence bench stamped each record at the LO edge that it took for a multiple of 8 cycles, while LO/16 toggles 2 cycles later since the divider's first edges were added to the model. The 16-cycle averages were right, but a record could hold samples from after a step that came after its stamp, and the reader kept 5 ns clear of each step to hide it. The stamp now follows the divider's offset and the reader keeps one model step clear.

## Long sequences

`make model-sequences` runs the model bench at every corner and then `model/sequence_bench.sv` with each corner's parameters: 1000 bursts with seed 2024, `en` low for 30 to 300 ns between them with a band jump in a quarter of the gaps, bursts of 400 to 1500 ns, and in two thirds of them a rail step between 1.0 and 1.2 V or a band step of one LSB after 300 ns. A record at every comparator clock edge carries the 16-cycle LO average, the lowest and highest `vlo` with the model's ripple, the code and the status outputs, and `measure/sequences.py` reads the wake of each burst up to its first step, as the transistor benches do.

With the parameters of the final CI run and seed 2024 (run by hand on 2026-12-22, after the record stamps were corrected), every one of the 1000 bursts settled at every corner. The wake took 18.0 to 41.2 ns at typical (median 27.6), 71.5 to 114.0 ns at slow_cold (88.0), 41.0 to 78.6 ns at slow_hot (54.6) and 17.0 to 57.0 ns at fast_cold (27.4). After the wake and before any step, `vlo` stayed within 0.330 to 0.410 V with the ripple. A rail step of 0.2 V moved it down to 0.28 V or up to 0.49 V until the counter caught up, and one-LSB band steps kept it within 0.336 to 0.406 V. The model's wakes are 21 to 56 percent short of the transistors', so these times are optimistic.
