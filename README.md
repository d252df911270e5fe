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
       └────────┬─────────┘              ┌──────┴──────┐    │ (SV)        │─► code[4:0], pre_en
                │ centre tap             │ lo_buffer   │    └─────────────┘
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
soon as the divider has run.

## Results

The figures below come from the final run of `bash .ci/run` on a clean clone on 2026-12-21
(commit "Band-step bench resumes past the step..."), with an empty HOME and CI=true. It ran
`signoff run signoff/agrilo.toml` and `signoff run signoff/vco_core.toml` at the four corners of
the locked limits: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C), slow_hot (ss, 1.0 V,
85 C) and fast_cold (ff, 1.2 V, -20 C). Every bench simulates the VCO core as extracted from its
layout (`build/extracted/vco_core_merged.spice`) and every other cell from its schematic. Rows
that are not met stand in `signoff/pending` with their figures. That run had not ended when this README was written, after about 120 minutes, so its verdicts are not given here. Where the table names another run, that bench of the CI run had not finished, and the figure comes from a run of the same design named in the table.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| coverage_low | at most 2.36 GHz | 2.2875 GHz | fast_cold, vlo 0.41 V | CI (coverage) | met |
| coverage_high | at least 2.52 GHz | 2.6068 GHz | slow_cold, vlo 0.33 V | CI (coverage) | met |
| supply_min | at least 0.33 V | 0.3628 V | typical, band 0 | CI (loop) | met |
| supply_max | at most 0.41 V | 0.3899 V | typical, band 31 | CI (loop) | met |
| supply_min_mismatch, supply_max_mismatch | 0.33 to 0.41 V | 0.3536 to 0.3895 V in 7 of 10 runs | typical, 5 samples, both bands | CI (loop) | met in the finished runs |
| spur_610 | at most -45 dBc | -48.4 dBc | slow_cold, band 31 | CI (loop) | met |
| spur_1220 | at most -45 dBc | -69.5 dBc | slow_cold, band 31 | CI (loop) | met |
| spur_610_stretch | at most -55 dBc | -48.4 dBc | slow_cold, band 31 (also slow_cold and slow_hot, band 0 and slow_hot, band 31) | CI (loop) | stretch, not met |
| spur_1220_stretch | at most -55 dBc | -69.5 dBc | slow_cold, band 31 | CI (loop) | stretch, met |
| wakeup | at most 200 ns | 158.6 ns | slow_cold, band 31 | CI (loop) | met |
| startup | at most 60 ns | 29.4 ns | slow_hot, band 31 | CI (loop) | met |
| loop_stability | 0 code changes | 0 | every run | CI (loop) | met |
| drain_peak | at most 1.32 V | 1.284 V | typical, band 0 | CI (loop) | met |
| function_typical, function | 1 | 1 | every run | CI (loop) | met |
| active_power | at most 10 mW | 9.928 mW | typical, band 13 (LO 2.444 GHz) | `signoff sim` of the power bench, same design | met |
| powerdown_current | at most 20 uA | 6.52 uA | fast_cold at 85 C | `make pdown-presets`, same design | met |
| phase_noise (stretch, estimate) | at most -110 dBc/Hz | not read in this run | | CI run not finished | stretch |
| rewake_wakeup (project row) | at most 200 ns | 97.7 ns | fast_cold, band 0 | `signoff sim` of the rewake bench, same design | met |
| rewake_start_code (project row) | 6 | 6 | slow_hot and fast_cold | `signoff sim` of the rewake bench, same design | met |
| rewake_drain_peak (project row) | at most 1.32 V | 1.263 V | fast_cold, band 0 | `signoff sim` of the rewake bench, same design | met |
| late_kicks (project row) | 0 | 0 | every run | CI (loop) | met |
| device_stress (project row) | at most 1.32 V | 1.2825 V (XM1 gate to source) | slow_cold, vlo 0.41 V | CI (coverage) | met |
| iq_spacing (project row) | at most 15 ps | 5.92 ps at slow_cold | | `make crossings`, same design | met |
| bias_stability (project row) | at most 1 dB | 0 dB | every corner | `make crossings` and the core bias bench | met |
| model_agreement, logic and flow rows | | not built yet | | | pending |

The loop bench figures of each run (extracted core, schematic cells):

| run | wake-up (ns) | start-up (ns) | drain peak (V) | vlo min / mean / max (V) | spur 610 / 1220 (dBc) | phase-only 610 / 1220 (dBc) | swing / vlo | code | code changes | works | wall time (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, band 0 | 85.9 | 16.3 | 1.284 | 0.363 / 0.366 / 0.370 | -59.3 / -78.5 | -82.3 / -68.6 | 2.77 | 5 | 0 | 1 | 38.2 |
| typical, band 31 | 40.4 | 18.3 | 1.132 | 0.381 / 0.385 / 0.390 | -55.5 / -81.5 | -72.1 / -82.4 | 2.70 | 8 | 0 | 1 | 35.9 |
| slow_cold, band 0 | 67.8 | 25.1 | 1.081 | 0.381 / 0.384 / 0.387 | -54.6 / -74.7 | -74.2 / -64.6 | 2.77 | 18 | 0 | 1 | 31.8 |
| slow_cold, band 31 | 158.6 | 28.3 | 1.029 | 0.368 / 0.375 / 0.381 | -48.4 / -69.5 | -60.3 / -74.9 | 2.67 | 24 | 0 | 1 | 27.9 |
| slow_hot, band 0 | 64.3 | 27.1 | 1.073 | 0.380 / 0.384 / 0.389 | -54.6 / -81.6 | -85.9 / -64.8 | 2.75 | 18 | 0 | 1 | 29.8 |
| slow_hot, band 31 | 125.5 | 29.4 | 1.010 | 0.371 / 0.376 / 0.380 | -50.7 / -73.3 | -63.9 / -62.1 | 2.62 | 24 | 0 | 1 | 24.8 |
| fast_cold, band 0 | 98.1 | 12.6 | 1.263 | 0.373 / 0.376 / 0.380 | -57.5 / -84.0 | -71.6 / -63.4 | 2.81 | 5 | 0 | 1 | 45.4 |
| fast_cold, band 31 | 44.2 | 13.4 | 1.161 | 0.366 / 0.370 / 0.376 | -55.6 / -83.4 | -82.7 / -66.5 | 2.73 | 7 | 0 | 1 | 41.5 |

The spur rows count AM and PM together, and the phase-only sidebands are printed beside them.
With four phases the sideband at 2 f_sw lies far under its row, and the one at f_sw is the larger.

### Layout

The VCO core with its bank is drawn by `layout/vco_core.tcl` (Magic, ihp-sg13g2). It is
162.6 x 235.8 um, and the LVS check gives an area of 38,341 um2, of which about 12,500 um2 is MIM.
The pair is one row of two-finger units that alternate between the two devices, with dummies at
both ends, and the bank, the gate network and the tank straps are mirrored about the centre line.
The tank nodes end on TopMetal1 pins for the inductor, which stays outside. `signoff run
signoff/vco_core.toml` gives zero DRC errors, an LVS match, and both coverage rows on the
extracted core at every corner (at most 2.2875 GHz at code 31, at least 2.6068 GHz at code 0).
The two rows stay open only because the coverage bench loads the core with `lo_buffer`, which has
no layout yet.

![vco_core layout](doc/plots/vco_core_layout.png)

### Simulation time

Each long run is one ngspice thread. The last column of the loop table and the table below give
the wall times of single runs in the CI run above, taken from the times of their files, with
eight runs in parallel on eight cores, so they are close to CPU time. The mismatch samples are
loop runs at typical.

The other long runs of that CI run (power, rewake, and the mismatch samples, which are loop runs at typical) were still running when this was written. The power run took 31 minutes and each rewake run about 40 minutes in the pre-checks of the same design.

The whole CI run took more than 120 minutes of wall time. A long run takes 25 to 45 CPU-minutes where the
plan aims at 10, and CI more than its 60 minutes: the four-phase converter
carries twice the cells of the two-phase one, and the loop benches now simulate the extracted
core. The error budget against a fine reference run is in the integration notes. Both misses stand
in `signoff/pending`.

![vlo during the wake at typical](doc/plots/loop_vlo.png)
![LO frequency during the wake at typical](doc/plots/loop_lo.png)

The plots show the two typical loop runs of the final design (`signoff sim signoff/agrilo.toml
loop --corner typical --samples 0` on the same commit, drawn by `measure/plot_loop.py`; extracted
core, schematic cells). At band 0 `vlo` overshoots to about 0.455 V for about 40 ns of the wake,
while the code steps down from the start code, and the drains peak at 1.284 V.

## Running it

The project needs the tools of this machine: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT` (`ihp-sg13g2`), xschem, Magic and KLayout for the layout, Icarus Verilog, Python 3
with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, klayout), and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists of every cell, the logic, the core's layout (`build/layout/vco_core.gds`) and its extraction with the fingers merged (`build/extracted/vco_core_merged.spice`) |
| `make loop` | the loop bench at the typical corner (both band ends), its figures and `doc/plots/loop_vlo.png`, `doc/plots/loop_lo.png` |
| `make test` | the measurement tests (spur and wake-up readers, worst-case picker, waveform reader, kick count, stress reader, band-step reader) |
| `bash .ci/run` | what CI runs: installs the Python packages, builds, tests, then `signoff run` on each configuration in `signoff/` and prints the pending list |
| `make outside` | the runs outside CI, one target each: `band-sweep`, `delayed-clock`, `mismatch-corners`, `crossings`, `band-steps`, `pdown-presets`; their results are in the design notes |

A single bench at one corner runs with `signoff sim signoff/agrilo.toml BENCH --corner typical`.
Add `--samples 0` to the loop bench to skip the mismatch samples.

## Repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE above the leaves: divider, module, converter, macro top, tank model |
| `rtl/` | `dcm_ctrl` and its d_cosim wrapper |
| `layout/` | the Magic script of the VCO core, its extraction configuration and the finger merger |
| `benches/` | ngspice benches, and the corners of the range crossings |
| `measure/` | measurement code for the benches, and the plots |
| `tests/` | measurement tests, their input cases and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
