# Model notes

The real-number model in `model/` describes the loop by its currents into `vlo`. Each block is a module that gives its current from `vlo` and its own state, and the top integrates

C_out dvlo/dt = I_converter + I_precharge - I_VCO

with a 10 ps step (20 ps in the long sequences). The counter is the real `rtl/dcm_ctrl.sv`, clocked by the model's LO/16. Every parameter comes from block decks that the model bench runs at the same corner, and `model/parameters.sv` refuses a file that misses one.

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

The model settles at the same LO as the transistors, within 1.2 MHz at every corner, but its wake is too short everywhere, so `model_agreement` is not met and stands in `signoff/pending`. These are scratch runs of the model against 250 ns transistor wakes of `benches/model/wake.sp` at band 31 (extracted core and LO buffer, schematic cells, run on 2026-12-21 and 22 from the working tree of this revision).

| attempt | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| transistors (ns) | 40.5 | 157.2 | 125.5 | 44.2 |
| 1. start-up deck with 150 pF alone, static pushing (ns) | 27.8 | 117.3 | 80.0 | 31.6 |
| 2. start-up deck with the idle converter, precharge with stop and restart levels, first divider edges, fast pushing (ns) | 24.7 | 108.0 | 75.9 | 21.5 |
| 3. swing build-up after the kick (ns) | 31.9 | 104.3 | 76.0 | 19.4 |

What the model misses, read from the transistor wakes cycle by cycle:

- **Typical and fast_cold.** After the kick the transistors' `vlo` falls to about 0.26 V and the first two decisions are `below`, so the code climbs to 10 while the precharge is still armed, and `vlo` then rides at 0.40 to 0.41 V until the code steps back, with the ripple above 0.41 V until about 45 ns. The model's dip is shallower, it steps only to 8, and it never leaves the window from above.
- **Slow corners.** The transistors' LO runs 25 to 70 MHz above its static curve for about 100 ns after the kick, while `vlo` climbs with the code, and it decays only with `vlo` and the code already settled. The wake then ends on the 5 MHz criterion at 125 to 157 ns. The model's fast pushing, taken from a `vlo` step on a running tank, gives about a quarter of that excess, so its wake ends on the same criterion 50 ns sooner.
- **Start-up detector.** The precharge detector's levels depend on what loads `vlo` and `vref_lo` in the first nanoseconds after `en`. With 150 pF alone on `vlo` it let go at 0.3975 V at typical, with the idle converter at 0.351 V, and in the macro at 0.337 V.

## Long sequences

`make model-sequences` runs the model bench at every corner and then `model/sequence_bench.sv` with each corner's parameters: 1000 bursts with seed 2024, `en` low for 30 to 300 ns between them with a band jump in a quarter of the gaps, bursts of 400 to 1500 ns, and in two thirds of them a rail step between 1.0 and 1.2 V or a band step of one LSB after 300 ns. A record at every comparator clock edge carries the 16-cycle LO average, the lowest and highest `vlo` with the model's ripple, the code and the status outputs, and `measure/sequences.py` reads the wake of each burst up to its first step, as the transistor benches do.
