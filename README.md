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

All figures below come from the schematic (no layout is drawn yet), in the run of `bash .ci/run`
on a clean clone on 2026-12-20, which ran `signoff run signoff/agrilo.toml` at the four corners
of the locked limits: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C), slow_hot (ss, 1.0 V,
85 C) and fast_cold (ff, 1.2 V, -20 C). The loop rows take the worst of both band ends. Rows that
are not met stand in `signoff/pending` with their figures.

| row | limit | figure | where | bench | status |
|---|---|---|---|---|---|
| coverage_low | at most 2.36 GHz | 2.347 GHz | fast_cold, vlo 0.41 V | coverage | met |
| coverage_high | at least 2.52 GHz | 2.572 GHz | slow_cold, vlo 0.33 V | coverage | met |
| supply_min | at least 0.33 V | 0.319 V | slow_cold, band 31 | loop | not met |
| supply_max | at most 0.41 V | 0.376 V | slow_hot, band 0 | loop | met |
| supply_min_mismatch, supply_max_mismatch | 0.33 to 0.41 V | inside | typical, 5 samples, both bands | loop | met |
| spur_610 | at most -45 dBc | -52.4 dBc | slow_cold, band 0 | loop | met |
| spur_1220 | at most -45 dBc | -39.8 dBc | fast_cold, band 31 | loop | not met |
| wakeup | at most 200 ns | 148 ns, and no settling at slow_cold band 31 | fast_cold band 0 | loop | not met |
| startup | at most 60 ns | 19.6 ns | slow_hot, band 31 | loop | met |
| loop_stability | 0 code changes | 0 | every run | loop | met |
| drain_peak | at most 1.32 V | 1.232 V | fast_cold, band 0 | loop | met |
| function_typical | 1 | 1 | typical, both bands | loop | met |
| function | 1 | 0 | slow_cold and slow_hot | loop | not met |
| active_power | at most 10 mW | 8.74 mW | typical, band 13 (LO 2.446 GHz) | power | met (see below) |
| powerdown_current | at most 20 uA | 3.95 uA | fast_cold at 85 C | pdown | met |
| rewake_wakeup (project row) | at most 200 ns | 150 ns | fast_cold, band 0 | rewake | met |
| rewake_start_code (project row) | 6 | 6 | slow_hot and fast_cold | rewake | met |
| rewake_drain_peak (project row) | at most 1.32 V | 1.232 V | fast_cold, band 0 | rewake | met |
| phase_noise (stretch, estimate) | at most -110 dBc/Hz | -128.0 dBc/Hz at typical | no value at two slow corners | pn | estimate |
| model_agreement, logic and flow rows | | not built yet | | | pending |

The loop bench figures of each run:

| run | wake-up (ns) | start-up (ns) | drain peak (V) | vlo min / mean / max (V) | spur 610 / 1220 (dBc) | phase-only 1220 (dBc) | swing / vlo | works |
|---|---|---|---|---|---|---|---|---|
| typical, band 0 | 126.8 | 10.4 | 1.190 | 0.349 / 0.355 / 0.360 | -59.4 / -44.5 | -70.4 | 2.73 | 1 |
| typical, band 31 | 65.3 | 11.3 | 1.145 | 0.350 / 0.360 / 0.367 | -57.6 / -42.2 | -55.4 | 2.62 | 1 |
| slow_cold, band 0 | 79.6 | 18.0 | 1.003 | 0.329 / 0.366 / 0.376 | -52.4 / -44.2 | -56.4 | 2.24 | 0 |
| slow_cold, band 31 | no settling | 19.3 | 0.945 | 0.319 / 0.358 / 0.367 | -53.8 / -42.3 | -52.1 | 2.09 | 0 |
| slow_hot, band 0 | 67.9 | 18.2 | 0.996 | 0.348 / 0.368 / 0.376 | -58.7 / -45.7 | -67.1 | 2.42 | 0 |
| slow_hot, band 31 | 88.0 | 19.6 | 0.922 | 0.336 / 0.355 / 0.363 | -55.1 / -43.1 | -52.0 | 2.31 | 0 |
| fast_cold, band 0 | 147.9 | 8.9 | 1.232 | 0.341 / 0.351 / 0.359 | -58.1 / -41.7 | -51.7 | 2.69 | 1 |
| fast_cold, band 31 | 104.9 | 9.4 | 1.192 | 0.355 / 0.366 / 0.374 | -56.0 / -39.8 | -53.0 | 2.69 | 1 |

The 2 f_sw sideband is mostly amplitude modulation, because a Class-D swing follows its supply.
The supply-transfer bench (schematic, typical, band 31, 10.4 mV at f0/2 on vlo) read -39.0 dBc of
AM against -48.1 dBc of PM. Scaled to -45 dBc, that sets the ripple budget at about 5 mV of
amplitude at 2 f_sw (10 mV peak to peak), as the plan assumed, and the converter gives more than
that today. The bench splits AM and PM with a single-bin DFT inside ngspice, which has not been
checked against a synthetic carrier, so its FM figure (849 MHz/V) is not trusted yet. At the slow corners the LO swing stays under 2.5 times vlo, which the function row
asks for. Both are open in `signoff/pending`.

The power bench failed to measure in that first CI run (it read the rail voltage from a node that
it had not saved). After that was mended, a second `bash .ci/run` on a clean clone gave 8.74 mW at
band 13, where the LO runs at 2.446 GHz (schematic), and the same figures for every other row. It
ended SIGNOFF OPEN, with every failure on the pending list, in 42 minutes of wall time.

![vlo during the wake at typical](doc/plots/loop_vlo.png)
![LO frequency during the wake at typical](doc/plots/loop_lo.png)

The plots show the two typical loop runs of the CI run above (`measure/plot_loop.py`).

### Simulation time

Each loop run is one ngspice thread. The times below are the wall times of single runs in that CI
run, with eight runs in parallel on eight cores, so they are close to CPU time. The whole CI run
took 43 minutes of wall time and 283 CPU-minutes.

| loop run | band 0 | band 31 |
|---|---|---|
| typical | 14.7 min | 12.8 min |
| slow_cold | 12.1 min | 10.3 min |
| slow_hot | 11.4 min | 9.3 min |
| fast_cold | 15.9 min | 14.2 min |

These are about twice the 6 CPU-minutes that the plan aimed at. The loop bench already uses the
trapezoidal rule at reltol 1e-3 with KLU, a 10 ps step limit and a short list of saved nodes.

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
