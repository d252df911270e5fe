# Agrilo

Agrilo is a 2.4 GHz local oscillator IP for the radio of a wireless sensor chip on IHP SG13G2.
A tail-less Class-D VCO runs from its own switched-capacitor converter, which it clocks through
a TSPC divider. The converter regulates the LO supply `vlo` by digital capacitance modulation
(DCM): two clocked comparators hold `vlo` inside a reference window, and an up/down counter
enables binary-weighted converter modules. There is no LDO. The macro draws from a 1.0 to 1.2 V
rail, works from -20 to 85 C, and must wake within 200 ns between sensor bursts.

```
 vdd ──┬──────────────────┬─────────────────────┬──────────────────┐
       │                  │                     │                  │
  ┌────┴──────┐   ┌───────┴─────────┐   ┌───────┴────────┐  ┌──────┴──────┐
  │ startup   │   │ converter       │◄──┤ divider        │  │ comparator  │◄─ vref_lo, vref_hi
  │ precharge,│   │ noc I, noc Q,   │ I │ Johnson ring:  │  │ x2, RC input│
  │ one kick, │   │ 5 modules of    │ Q │ I, Q at LO/4   ├─►│             │
  │ run flag  │   │ 4 cells (I, Ib, │   │ LO/16 from I   │  └──────┬──────┘
  └────┬──────┘   │ Q, Qb)          │   └───────▲────────┘         │ below, above
       │          └───────┬─────────┘           │ clk_lo    ┌──────▼──────┐
       │   vlo (150 pF)   │                     │           │ dcm_ctrl    │◄─ en, rst_n
       └────────┬─────────┘              ┌──────┴──────┐    │ (SV)        │─► code[4:0], pre_en,
                │ centre tap             │ lo_buffer   │    └─────────────┘   ready, alarm
      ┌─────────┴──────────┐             │ arm from    │
      │ tank 2 nH, Q 10    ├────────────►│ startup     │
      │ vco_core with bank │             └─────────────┘
      └──┬──────────────┬──┘
       lo_p           lo_n ◄── band[4:0]
```

The design follows the second revision of the plan in the Agrilo architecture note, with the
changes that its reviews asked for (see `doc/design_review.rst`, cases DR1 to DR10, R1 to R3 and
S1 to S10). The converter runs in four phases: a Johnson ring of two TSPC flip-flops gives I and
Q at LO/4, one LO period apart, and each module holds an I pair and a Q pair of cells, so the
ripple at 2 f_sw cancels and what remains sits at the LO frequency. Four changes are our own and
are described in the design notes in `doc/notes/`. The converter has a fifth module of half an
LSB, so the DCM code is five bits in half-LSB units. The VCO gates are coupled through
capacitors and biased by a reference loop that forces `vref_lo` across a resistor, because the
directly cross-coupled pair would not start at slow_cold. The counter takes each comparator
decision half a clock after it is made and, once the wake is over, steps at most every second
clock. The start-up block kicks the tank once, and a flag that only `en` clears stops the kick as
soon as the divider has run. Two status outputs tell the integrator that the loop has settled
(`ready`) or cannot regulate (`alarm`).

## Results

The figures below come from the final run of `bash .ci/run` on a clean clone on 2026-12-22
(commit "Real-number model of the loop with its block decks and model bench..."), with an empty HOME and CI=true. It ran
`signoff run signoff/agrilo.toml` and `signoff run signoff/vco_core.toml` at the four corners of
the locked limits: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C), slow_hot (ss, 1.0 V,
85 C) and fast_cold (ff, 1.2 V, -20 C). Every bench simulates the VCO core and the LO buffer as
extracted from their layouts (`build/extracted/*_merged.spice`) and every other cell from its
schematic. Rows
that are not met stand in `signoff/pending` with their figures. The run ended SIGNOFF OPEN agrilo (open: spec, where only model_agreement fails, and it is pending) and SIGNOFF PASS vco_core, with exit code 0. `signoff run signoff/vco_core.toml --release` gave SIGNOFF PASS on 2026-12-22, run in the working tree while this revision was made, with the core, the buffer and their configuration as committed. The release run of `signoff/agrilo.toml` has not been made, because its pending rows are open.

| row | limit and figure | status |
|---|---|---|
| coverage_low | 2.28756 GHz (at most 2.36) at fast_cold vlo=0.41; 8 values from 2.1351 to 2.2876 | met |
| coverage_high | 2.6064 GHz (at least 2.52) at slow_cold vlo=0.33; 8 values from 2.6064 to 2.7416 | met |
| supply_min | 0.363095 V (at least 0.33) at typical band=0; 8 values from 0.3631 to 0.38136 | met |
| supply_max | 0.389938 V (at most 0.41) at typical band=31; 8 values from 0.37017 to 0.38994 | met |
| supply_min_mismatch | 0.353543 V (at least 0.33) at typical band=0 sample 2; 10 values from 0.35354 to 0.38177 | met |
| supply_max_mismatch | 0.391441 V (at most 0.41) at typical band=31 sample 5; 10 values from 0.3609 to 0.39144 | met |
| spur_610 | -48.3935 dBc (at most -45) at slow_cold band=31; 8 values from -58.359 to -48.394 | met |
| spur_1220 | -71.7538 dBc (at most -45) at slow_cold band=31; 8 values from -86.784 to -71.754 | met |
| wakeup | 151.092 ns (at most 200) at slow_cold band=31; 8 values from 40.418 to 151.09 | met |
| startup | 29.3558 ns (at most 60) at slow_hot band=31; 8 values from 12.633 to 29.356 | met |
| loop_stability | 0 (at most 0) at typical band=0; 8 values from 0 to 0 | met |
| drain_peak | 1.28514 V (at most 1.32) at typical band=0; 8 values from 1.0095 to 1.2851 | met |
| function_typical | 1 (at least 1) at typical band=0; 2 values from 1 to 1 | met |
| function | 1 (at least 1) at typical band=0; 8 values from 1 to 1 | met |
| active_power | 9.82878 mW (at most 10) at typical | met |
| powerdown_current | 6.54973 uA (at most 20) at fast_cold temp=85 | met |
| model_agreement | 56.12 % (at most 15) at fast_cold; 4 values from 21.28 to 56.12, 4 outside | not met, pending |
| logic_bench | 0 (at most 0) at typical | met |
| logic_reset | 0 (at most 0) at typical | met |
| flow_routed | 0 (at most 0) at typical | met |
| flow_setup | 0.0895 ns (at least 0) at typical | met |
| flow_hold | 0.1885 ns (at least 0) at typical | met |
| rewake_wakeup | 91.112 ns (at most 200) at fast_cold band=0; 2 values from 69.989 to 91.112 | met |
| rewake_start_code | 6 (at least 6, at most 6) at slow_hot band=0; 2 values from 6 to 6 | met |
| rewake_drain_peak | 1.26316 V (at most 1.32) at fast_cold band=0; 2 values from 1.0723 to 1.2632 | met |
| late_kicks | 0 (at most 0) at typical band=0; 8 values from 0 to 0 | met |
| device_stress | 1.28253 V (at most 1.32) at slow_cold vlo=0.41; 8 values from 1.12 to 1.2825 | met |
| iq_spacing | 5.91607 ps (at most 15) at slow_cold; 4 values from 2.9809 to 5.9161 | met |
| converter_rout | 10.54 ohm (at most 18) at slow_cold; 4 values from 6.658 to 10.54 | met |
| bias_stability | 0 dB (at most 1) at typical; 4 values from 0 to 0 | met |

Stretch rows and notes printed by the spec check:

- comparator, startup, logic_buf, tspc_dff, noc and 2 more: simulated from the SPICE netlist, with no layout extracted
- stretch row spur_610_stretch, missed on the schematic: -48.3935 dBc (at most -55) at slow_cold band=31; 8 values from -58.359 to -48.394, 5 outside
- stretch row spur_1220_stretch, met on the schematic: -71.7538 dBc (at most -55) at slow_cold band=31; 8 values from -86.784 to -71.754
- function_typical: the first proof of the whole circuit is taken at the typical corner alone
- active_power: the specification states active power at the typical corner, at 2.44 GHz
- powerdown_current: the specification states power-down current at the fast corner, 85 C
- tspc_dff, noc, sc_driver, sc_cell, comparator and 2 more: simulated from the SPICE netlist, with no layout extracted
- logic_bench: logic benches run in Icarus with no corner
- logic_reset: logic benches run in Icarus with no corner
- flow_routed: the flow script times the slow and fast Liberty corners itself
- flow_setup: the flow script times the slow and fast Liberty corners itself
- flow_hold: the flow script times the slow and fast Liberty corners itself
- stretch row phase_noise, met: -128.465 dBc/Hz (at most -110) at slow_hot; 4 values from -130.47 to -128.47
- rewake_wakeup: a second wake is judged where the converter is weakest and where the rail is highest
- rewake_start_code: a second wake is judged where the converter is weakest and where the rail is highest
- rewake_drain_peak: a second wake is judged where the converter is weakest and where the rail is highest
- noc, sc_driver, comparator, tspc_dff, logic_buf: simulated from the SPICE netlist, with no layout extracted
- not run, as no row uses them: supply_transfer, converter, startup, comparator, divider_pdown, band_frequency, band_step
- commands that simulate no corner: logic (the logic is simulated in Icarus, where no corner applies), flow (the script runs the OpenROAD flow once and times the slow and fast Liberty corners itself)
- the project's own commands, whose figures are taken as printed: model, logic, flow

The loop bench figures of each run (extracted core and LO buffer, schematic cells):

| run | wake-up (ns) | start-up (ns) | drain peak (V) | vlo min / mean / max (V) | spur 610 / 1220 (dBc) | phase-only 610 / 1220 (dBc) | swing / vlo | code | code changes | works | ready (ns) | alarm (ns) | wall time (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, band 0 | 85.2 | 16.3 | 1.285 | 0.363 / 0.367 / 0.370 | -58.4 / -84.9 | -74.3 / -65.9 | 2.78 | 5 | 0 | 1 | 131.0 | 0.0 | 28.6 |
| typical, band 31 | 40.4 | 18.1 | 1.132 | 0.380 / 0.385 / 0.390 | -55.4 / -86.8 | -70.2 / -97.8 | 2.70 | 8 | 0 | 1 | 119.5 | 0.0 | 27.9 |
| slow_cold, band 0 | 65.1 | 25.3 | 1.080 | 0.381 / 0.385 / 0.388 | -54.7 / -74.4 | -71.1 / -64.4 | 2.77 | 18 | 0 | 1 | 133.6 | 0.0 | 26.7 |
| slow_cold, band 31 | 151.1 | 28.1 | 1.029 | 0.369 / 0.375 / 0.381 | -48.4 / -71.8 | -59.6 / -79.4 | 2.67 | 24 | 0 | 1 | 177.8 | 0.0 | 25.4 |
| slow_hot, band 0 | 53.7 | 26.3 | 1.072 | 0.381 / 0.385 / 0.389 | -54.3 / -78.0 | -75.4 / -63.8 | 2.75 | 18 | 0 | 1 | 131.6 | 0.0 | 25.6 |
| slow_hot, band 31 | 123.1 | 29.4 | 1.010 | 0.370 / 0.376 / 0.381 | -50.7 / -73.6 | -62.9 / -64.8 | 2.62 | 24 | 0 | 1 | 180.2 | 0.0 | 24.3 |
| fast_cold, band 0 | 91.1 | 12.6 | 1.263 | 0.373 / 0.377 / 0.381 | -57.5 / -84.9 | -72.5 / -62.1 | 2.80 | 5 | 0 | 1 | 142.8 | 0.0 | 29.0 |
| fast_cold, band 31 | 44.2 | 13.4 | 1.162 | 0.367 / 0.371 / 0.376 | -54.7 / -83.8 | -71.4 / -62.2 | 2.73 | 7 | 0 | 1 | 119.8 | 0.0 | 28.7 |

The spur rows count AM and PM together, and the phase-only sidebands are printed beside them.
With four phases the sideband at 2 f_sw lies far under its row, and the one at f_sw is the larger.

The model bench (`benches/model.py`) runs the block decks of the real-number model and a 250 ns
transistor wake at band 31 at each corner, and compares the two wake-up times (model notes). The
model settles at the transistors' LO within 1 MHz but wakes 21 to 56 percent sooner, so
`model_agreement` is not met and stands in `signoff/pending`. `converter_rout` is the whole
converter's output resistance at a 2.2 GHz LO from the same bench. The logic bench ran the reset
test (608 checks, 0 unknown outputs) and the self-checking bench around the model at typical
(3288 checks, 0 failures).

| corner | model wake-up (ns) | transistor wake-up (ns) | wake_error_pct | model / transistor LO (GHz) | rout_full_ohm | wall time (min) |
|---|---|---|---|---|---|---|
| typical | 31.9 | 40.5 | 21.3 | 2.2060 / 2.2068 | 6.70 | 22.1 |
| slow_cold | 105.2 | 157.2 | 33.1 | 2.1470 / 2.1477 | 10.54 | 20.5 |
| slow_hot | 75.4 | 125.5 | 39.9 | 2.1381 / 2.1391 | 10.26 | 21.0 |
| fast_cold | 19.4 | 44.2 | 56.1 | 2.2847 / 2.2850 | 6.66 | 24.3 |

### Layout

The VCO core with its bank is drawn by `layout/vco_core.tcl` (Magic, ihp-sg13g2). It is
162.6 x 235.8 um, and the LVS check gives an area of 38,341 um2, of which about 12,500 um2 is MIM.
The pair is one row of two-finger units that alternate between the two devices, with dummies at
both ends, and the bank, the gate network and the tank straps are mirrored about the centre line.
The tank nodes end on TopMetal1 pins for the inductor, which stays outside.

The LO buffer is drawn by `layout/lo_buffer.tcl`. It is 66.4 x 15.4 um (1,022.6 um2 from the LVS
check), with an NMOS row, a PMOS row and Metal3 tracks between them. The lo_p and lo_n halves are
mirror images about the centre line, with the output stage in the lo_p half and the dummy load in
its place in the lo_n half, and each coupling capacitor sits under its tank pin. `signoff run
signoff/vco_core.toml` gives zero DRC errors and an LVS match for both cells, and both coverage
rows are met on the extracted core with the extracted buffer at every corner (table above). The
loop benches simulate both cells as extracted.

![vco_core layout](doc/plots/vco_core_layout.png)
![lo_buffer layout](doc/plots/lo_buffer_layout.png)

### Simulation time

Each long run is one ngspice thread. The last column of the loop table and the table below give
the wall times of single runs in the CI run above, taken from the times of their files, with
eight runs in parallel on eight cores, so they are close to CPU time. The mismatch samples are
loop runs at typical.

| other long run | wall time (min) |
|---|---|
| loop typical_band_0_sample_1 | 25.0 |
| loop typical_band_0_sample_2 | 25.2 |
| loop typical_band_0_sample_3 | 24.3 |
| loop typical_band_0_sample_4 | 24.6 |
| loop typical_band_0_sample_5 | 23.8 |
| loop typical_band_31_sample_1 | 23.7 |
| loop typical_band_31_sample_2 | 23.5 |
| loop typical_band_31_sample_3 | 23.2 |
| loop typical_band_31_sample_4 | 28.5 |
| loop typical_band_31_sample_5 | 28.4 |
| pdown fast_cold_temp_85 | 8.5 |
| power typical | 20.2 |
| rewake fast_cold_band_0 | 22.1 |
| rewake slow_hot_band_0 | 20.5 |

The whole CI run took 101 minutes of wall time, where the plan allows 60 and aims at 30, and a
long run took 20 to 28 minutes where the plan aims at 10 CPU-minutes. The model bench added four
runs of 20 to 24 minutes each, two ngspice processes at a time (the 250 ns transistor wake and,
beside it, the block decks), against 86 minutes for the previous CI run. The model bench is now
listed first in `signoff/agrilo.toml`, so that its runs start with the loop runs. In the run
above it came after them and its runs were the last to end, with the rewake runs. Outside CI, the
long-sequence runs of the model ran in parallel with the end of this run. Every long run simulates the
whole macro, about 680 PSP transistors, of which 400 are in the four-phase converter, and the evaluation of
the transistor model is about 80 percent of its CPU time. The benches that run the whole macro
integrate with the trapezoidal rule at reltol 1e-3 with an 8 ps step limit and ngspice's default
truncation tolerance (`set xtrtol=7`, since the logic's XSPICE devices would lower it to 1).
Against a fine reference run at typical, band 0, these settings hold the LO within 0.19 percent
and both sidebands within 0.1 dB; the budget allows 0.2 percent and 0.5 dB. The reference run,
the settings that were tried and their CPU time are in the integration notes. The miss of the
run times stands in `signoff/pending`.

![vlo during the wake at typical](doc/plots/loop_vlo.png)
![LO frequency during the wake at typical](doc/plots/loop_lo.png)

The plots show the two typical loop runs of the final design (`signoff sim signoff/agrilo.toml
loop --corner typical --samples 0`, drawn by `measure/plot_loop.py`; extracted core, schematic
cells). They were drawn on the commit before the present integration settings, with a 10 ps step
limit, trtol at 1 and a 250 ns wake span, and were not drawn again. At band 0 `vlo` overshoots to
about 0.455 V for about 40 ns of the wake, while the code steps down from the start code, and the
drains peak at 1.284 V (1.285 V in the CI run above, with the extracted LO buffer).

## Running it

The project needs the tools of this machine: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT` (`ihp-sg13g2`), xschem, Magic and KLayout for the layout, Icarus Verilog, the
OpenROAD flow scripts (ORFS under `$FLOW_HOME`, default `/opt/orfs/flow`, with OpenROAD and Yosys), Python 3
with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, klayout), and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists of every cell, the logic, the layouts of the core and the LO buffer (`build/layout/`) and their extractions with the fingers merged (`build/extracted/*_merged.spice`) |
| `make loop` | the loop bench at the typical corner (both band ends), its figures and `doc/plots/loop_vlo.png`, `doc/plots/loop_lo.png` |
| `make test` | the measurement tests (spur and wake-up readers, worst-case picker, waveform reader, kick count, status outputs, stress reader, band-step reader, model block-deck reader, pushing step, long-sequence reader) |
| `bash .ci/run` | what CI runs: installs the Python packages, builds, tests, then `signoff run` on each configuration in `signoff/` and prints the pending list |
| `make outside` | the runs outside CI, one target each: `band-sweep`, `delayed-clock`, `mismatch-corners`, `crossings`, `band-steps`, `pdown-presets`, `model-sequences` (the model bench at every corner, then 1000 random bursts through the model at each), `datasheet-curves` (LO frequency at every band code and corner, power at five codes); their results are in the design notes and the datasheet |

A single bench at one corner runs with `signoff sim signoff/agrilo.toml BENCH --corner typical`.
Add `--samples 0` to the loop bench to skip the mismatch samples.

## Repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE above the leaves: divider, module, converter, macro top, tank model |
| `rtl/` | `dcm_ctrl` and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the loop (VCO, converter, window comparators, start-up) around the real `dcm_ctrl`, its parameter reader, and its wake and long-sequence testbenches |
| `flow/` | the OpenROAD flow of `dcm_ctrl`: script, ORFS configuration and constraints |
| `layout/` | the Magic scripts of the VCO core and the LO buffer, their shared helpers, the extraction configuration and the finger merger |
| `benches/` | ngspice benches, the model bench and its block decks (`benches/model/`), the logic's reset test and self-checking bench, and the corners of the range crossings |
| `measure/` | measurement code for the benches, and the plots |
| `tests/` | measurement tests, their input cases and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
