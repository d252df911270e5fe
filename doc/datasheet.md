# Agrilo datasheet

Agrilo is a 2.4 GHz local oscillator macro for the radio of a wireless sensor chip on IHP SG13G2. A tail-less Class-D VCO runs from a switched-capacitor converter that the VCO clocks itself through a divider. The converter holds the LO supply `vlo` inside a window by digital capacitance modulation (DCM). Two clocked comparators compare `vlo` with two references, and an up/down counter enables binary-weighted converter modules. There is no LDO between the rail and the VCO. The LO wakes from `en` fast enough for the radio to power down between sensor bursts.

The tank inductor is outside the macro. The integrator connects it between `lo_p` and `lo_n` with its centre tap on `vlo`, sets the band on `band[4:0]`, supplies the two window references and starts and stops the LO with `en`. The macro shows the converter code on `code[4:0]`, and it reports a settled loop on `ready` and a loop that cannot regulate on `alarm`.

## Block diagram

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
       └────────┬─────────┘              ┌──────┴──────┐    │ (SV)        │─► code[4:0],
                │                        │ lo_buffer   │    └─────────────┘   ready, alarm
                │ vlo                    │ arm from    │
      ┌ ─ ─ ─ ─ ┴ ─ ─ ─ ─ ─┐             │ startup     │
        tank 2 nH, Q 10,                 └──────▲──────┘
      │ centre tap at vlo  │                    │
      └ ─ ┬ ─ ─ ─ ─ ─ ─ ┬ ─┘                    │
        lo_p          lo_n                      │
      ┌───┴─────────────┴──┐                    │
      │ vco_core with bank ├────────────────────┘
      └────────────────────┘◄── band[4:0]
```

The dashed box is the tank inductor, which is not part of the macro.

- The LO buffer squares the tank signal for the divider. A Johnson ring of two TSPC flip-flops gives I and Q at LO/4, one LO period apart, and two more stages give LO/16 from I.
- The converter runs in four phases from I and Q. Each of its five modules (weights 1 to 16 in half-LSB units) holds four cells, so the ripple at twice the switching frequency cancels and what remains sits at the LO frequency. The 150 pF output capacitor on `vlo` is inside the converter.
- The comparators sample an RC-filtered copy of `vlo` at LO/16 against `vref_lo` and `vref_hi`. The counter (`dcm_ctrl`) takes each decision half a clock later, steps the code up below the window and down above it, and holds it inside.
- When `en` rises, the counter loads start code 6 and the start-up block charges `vlo` through a precharge PMOS, kicks the tank once and arms the LO buffer. A flag that only `en` clears stops the kick once the divider has run, and the counter releases the precharge after four decisions without `below`.

### Layout

Only the VCO core with its bank and the LO buffer are drawn. The converter, divider, comparators and start-up block are simulated from their schematics and have no layout, and the counter goes through the OpenROAD flow on its own 62 by 62 um die. The macro therefore has no outline, pin placement or LEF yet.

| cell | size (um) | area from LVS (um2) | DRC | LVS |
|---|---|---|---|---|
| vco_core | 162.6 x 235.8 | 38,341, of which about 12,500 is MIM | no violation | 60 devices and 11 ports match |
| lo_buffer | 66.4 x 15.4 | 1,022.6 | no violation | 34 devices and 7 ports match |

The areas and the DRC and LVS results come from `signoff run signoff/vco_core.toml` in the CI run of commit b0f01f5, which was `bash .ci/run` on a clean clone on 2026-12-21. The circuits have not changed since. The kit's antenna rules were not run, and its density rules are not run on these cells. The tank pins `lo_p` and `lo_n` are TopMetal1 at the left and right edges of the core. The band pins are Metal1 at its top edge, with `en`, `vref`, `vdd` and `vss` in Metal4 beside them. The extraction gives capacitance only, so the resistance of the pair's drain bands and of the tank straps is in no run.

![VCO core layout](plots/vco_core_layout.png)

*The VCO core from `layout/vco_core.tcl`, drawn from its GDS by `measure/plot_layout.py` in the `make` build.*

![LO buffer layout](plots/lo_buffer_layout.png)

*The LO buffer from `layout/lo_buffer.tcl`, drawn from its GDS by `measure/plot_layout.py` in the `make` build.*

## Ports

| port | direction | description | levels |
|---|---|---|---|
| vdd | supply | rail | see Operating conditions |
| vss | supply | ground | 0 V |
| en | input | enable. High wakes the LO, low powers the macro down and reloads the start state | 0 V and vdd |
| rst_n | input | asynchronous clear of the counter, active low | 0 V and vdd |
| band[4:0] | input | bank code. Code 0 gives the highest frequency and code 31 the lowest | 0 V and vdd |
| vref_lo | input | lower window reference. It also sets the core's gate bias current and the bank switch bias, and it is the start-up detector's reference | 0.345 V |
| vref_hi | input | upper window reference | 0.395 V |
| lo_p, lo_n | analog | tank nodes and LO outputs, to the inductor ends | Class-D swing from 0 V, see LO supply regulation |
| vlo | analog | LO supply, to the inductor centre tap | 0.33 to 0.41 V when settled |
| code[4:0] | output | DCM code in half-LSB units | 0 V and vdd |
| ready | output | the loop has settled, held until `en` or `rst_n` falls | 0 V and vdd |
| alarm | output | the code is pinned at a limit while `vlo` stays outside the window | 0 V and vdd |

The precharge enable `pre_en` runs from the counter to the start-up block and is not a port.

## Operating conditions

| condition | value | as run |
|---|---|---|
| rail `vdd` | 1.0 to 1.2 V | through 0.5 ohm and 0.2 nH with 100 pF of chip decoupling |
| temperature | -20 to 85 C | |
| `vref_lo`, `vref_hi` | at their levels (see Ports) before `en` rises | present from time zero in every run |
| reference source impedance | about 50 ohm, or at most 1 kohm with at least 5 pF at the pin | 1 kohm with 5 pF at each pin in every bench |
| `en`, `rst_n` | 0 V and vdd | through 1 kohm with 50 ps edges |
| `band[4:0]` | 0 V and vdd, static while `en` is high (see Band changes) | DC sources in the loop benches, 1 kohm in the coverage bench |
| tank inductor | about 2 nH differential, Q 10 at 2.44 GHz, ends at `lo_p` and `lo_n`, centre tap at `vlo` | two 1.0 nH halves with 1.53 ohm of series loss each, outside the macro |
| next-stage load on `lo_p` and `lo_n` | 20 fF on each node | the same |
| load on `vlo` | the tank centre tap only | nothing else is connected in any run |
| load on `code[4:0]`, `ready`, `alarm` | 5 fF each | the same |

We ran four corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C, wcs passives), slow_hot (ss, 1.0 V, 85 C, wcs passives) and fast_cold (ff, 1.2 V, -20 C, bcs passives). Power-down is judged at fast_cold raised to 85 C. The block benches were also run at the crossings of these ranges (ff at 1.0 V and 85 C with bcs passives, ss with bcs passives, and ff with wcs passives), where every row that reads those benches holds (`make crossings`, schematic cells with the extracted core). The two findings of that run are listed under Characteristics not met or not measured. The whole macro was not run at the crossings.

A heavier next stage on the LO nodes lowers both ends of the band. It must be checked against the coverage margins under Frequency and VCO core.

## Electrical characteristics

Every figure comes from the CI run of commit b0f01f5 unless its run column names another. The CI run of commit c43f9dd (2026-12-22) gave every one of those 166 figures again exactly, and added the model bench and the logic bench around the model. That run was `signoff run` of `signoff/agrilo.toml` and `signoff/vco_core.toml` at the four corners. The VCO core and the LO buffer are simulated as extracted from their layouts in every bench that contains them, and every other cell from its schematic. Figures of the whole macro therefore come from schematic cells with the extracted core and buffer.

- Min and max are taken over the four corners and, for the loop benches, both band ends (band 0 and band 31). The place that sets each is given in parentheses.
- Typ is the typical corner, as band 0 / band 31 for the loop benches and as `vlo` 0.33 V / 0.41 V for the coverage bench.
- The limit is the specification's unless it is marked as a project row or as a budget of the Agrilo architecture note. The specification's stretch rows are marked too, and they gate nothing.

### Frequency and VCO core

The coverage bench runs the core, the LO buffer and the tank with `vlo` from a source at each end of the window, and both configurations gave the same figures.

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| LO frequency, band 31 (every bank bit on) | 2.1351 (slow_hot, 0.33 V) | 2.2023 / 2.2076 | 2.2876 (fast_cold, 0.41 V) | GHz | at most 2.36 | CI b0f01f5, coverage | extracted core and buffer |
| LO frequency, band 0 (every bank bit off) | 2.6064 (slow_cold, 0.33 V) | 2.6700 / 2.6784 | 2.7417 (fast_cold, 0.41 V) | GHz | at least 2.52 | CI b0f01f5, coverage | extracted core and buffer |
| highest voltage between two terminals of the pair and the bank switches, both band ends | 1.120 (slow_hot, 0.33 V) | 1.216 / 1.219 | 1.283 (slow_cold, 0.41 V) | V | at most 1.32 (project row) | CI b0f01f5, coverage | extracted core and buffer |
| supply pushing, worse band end | 93 (slow_hot, 0.33 V) | 94 / 115 | 139 (slow_cold, 0.33 V) | MHz/V | under 150 (budget) | closing-pass coverage run of the VCO notes | extracted core, schematic LO buffer |
| phase noise at 1 MHz offset, band 31, `vlo` 0.37 V (estimate) | -130.5 (fast_cold) | -129.9 | -128.5 (slow_hot) | dBc/Hz | at most -110 (stretch) | CI b0f01f5, pn | extracted core and buffer |

The band covers 2.36 to 2.52 GHz at every corner, with 72 MHz of margin at the bottom and 86 MHz at the top. The phase-noise figure is an estimate, because ngspice has no periodic noise analysis. The pn bench takes the tank and bank noise from .noise and the switches' excess noise from a pair device biased at its measured gate peak, and combines them through Leeson's equation.

![LO frequency against band code](plots/band_frequency.png)

*LO frequency against band code at the four corners, with `vlo` at 0.37 V from a source, from `make datasheet-curves` (block bench `band_frequency`, 128 runs) on 2026-12-22 on the circuits of this revision, with the extracted core and LO buffer. One code step is 10.5 to 20.9 MHz, and the band 2.36 to 2.52 GHz is reached with codes 9 to 18 at typical, 5 to 14 at both slow corners and 13 to 24 at fast_cold.*

### LO supply regulation

The loop bench runs the whole macro with the tank and the co-simulated counter from reset at band 0 and band 31. The wake lasts 215 ns from `en`, and the same transient then resumes for the settled record of 150 ns.

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| `vlo` over the settled record, ripple included | 0.3631 (typical, band 0) | 0.3631 to 0.3702 / 0.3802 to 0.3899 | 0.3899 (typical, band 31) | V | 0.33 to 0.41 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| mean `vlo` over the settled record | 0.367 (typical, band 0) | 0.367 / 0.385 | 0.385 (typical band 31, slow_cold band 0, slow_hot band 0) | V | | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| `vlo` under mismatch, five samples at typical, both band ends | 0.3535 (band 0, sample 2) | | 0.3914 (band 31, sample 5) | V | 0.33 to 0.41 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| `vlo` under mismatch, five samples at slow_cold and fast_cold, both band ends | 0.3570 (fast_cold, band 31) | | 0.3944 (slow_cold, band 0) | V | 0.33 to 0.41 | `make mismatch-corners`, commit 29e8b55 | schematic cells and LO buffer, extracted core |
| settled DCM code | 5 (typical and fast_cold, band 0) | 5 / 8 | 24 (slow_cold and slow_hot, band 31) | half-LSB | | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| code changes over the settled record | 0 | 0 / 0 | 0 | | at most 0 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| smallest differential LO peak over the mean `vlo` | 2.62 (slow_hot, band 31) | 2.78 / 2.70 | 2.80 (fast_cold, band 0) | | at least 2.5 (function row) | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| tank-node peak over the whole run, wake included | 1.010 (slow_hot, band 31) | 1.285 / 1.132 | 1.285 (typical, band 0) | V | at most 1.32 | CI b0f01f5, loop | schematic cells, extracted core and buffer |

The function row holds in all eight runs. It asks for a Class-D swing of at least 2.5 times the mean `vlo` in every cycle, a converter clock of exactly a quarter of the LO and a mean `vlo` inside the window. Under mismatch at slow_cold and fast_cold every sample also met the wake, spur, drain, code-change, late-kick and function rows. Mismatch at slow_hot was not run.

### Spurs

The spur figure is the larger sideband at f0 plus or minus f_sw and 2 f_sw in the spectrum of the differential LO, with f_sw measured in the same run, so it counts amplitude and phase modulation together. The phase-only sideband comes from a constant-envelope copy of the same record.

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| larger sideband at f0 plus or minus f_sw (610 MHz at 2.44 GHz) | -58.4 (typical, band 0) | -58.4 / -55.4 | -48.4 (slow_cold, band 31) | dBc | at most -45, stretch -55 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| larger sideband at f0 plus or minus 2 f_sw (1.22 GHz at 2.44 GHz) | -86.8 (typical, band 31) | -84.9 / -86.8 | -71.8 (slow_cold, band 31) | dBc | at most -45, stretch -55 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| phase-only sideband at f0 plus or minus f_sw | -75.4 (slow_hot, band 0) | -74.3 / -70.2 | -59.6 (slow_cold, band 31) | dBc | | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| larger sideband at f_sw / 2 f_sw under mismatch at slow_cold and fast_cold | | | -47.5 / -68.6 (slow_cold, band 31) | dBc | at most -45 | `make mismatch-corners`, commit 29e8b55 | schematic cells and LO buffer, extracted core |

- The specification asks for the 150 ns record to start from a saved settled state. A restart from a saved state cannot restore the co-simulated counter, so the record resumes the same transient after the wake.
- The phase-only reading at 2 f_sw is not given. In six of the eight runs it reads above the combined sideband, which a small phase sideband alone cannot do, so we do not trust it. Its lower sideband lies at half the LO frequency, on the edge of the band that the reader keeps around the carrier.

### Wake-up, start-up and status outputs

Wake-up runs from `en`, after reset, until `vlo` stays inside 0.33 to 0.41 V and the LO, averaged over four switching periods, stays within 5 MHz of its settled value (the mean over the last 25 ns of the wake span). The specification asks for a 250 ns run, and the benches end the wake span at 215 ns. A wake that has not settled by 202.5 ns reads as 215 ns, above the row, so the shorter span cannot pass a long wake.

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| wake-up | 40.4 (typical, band 31) | 85.2 / 40.4 | 151.1 (slow_cold, band 31) | ns | at most 200 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| wake-up under mismatch at slow_cold and fast_cold | | | 156.2 (slow_cold, band 31) | ns | at most 200 | `make mismatch-corners`, commit 29e8b55 | schematic cells and LO buffer, extracted core |
| start-up, from `en` until the LO first swings twice the mean `vlo` | 12.6 (fast_cold, band 0) | 16.3 / 18.1 | 29.4 (slow_hot, band 31) | ns | at most 60 | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| start-up kicks after the first converter clock | 0 | 0 / 0 | 0 | | at most 0 (project row) | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| `en` to `ready` | 119.5 (typical, band 31) | 131.0 / 119.5 | 180.2 (slow_hot, band 31) | ns | | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| falls of `ready` after it rose | 0 | 0 / 0 | 0 | | | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| time `alarm` is high in the settled record | 0 | 0 / 0 | 0 | ns | | CI b0f01f5, loop | schematic cells, extracted core and buffer |
| second wake after `en` is low for 50 ns with `rst_n` high, band 0 | 70.0 (slow_hot) | not run | 91.1 (fast_cold) | ns | at most 200 (project row) | CI b0f01f5, rewake | schematic cells, extracted core and buffer |
| code just after the second wake | 6 (slow_hot) | not run | 6 (fast_cold) | half-LSB | exactly 6 (project row) | CI b0f01f5, rewake | schematic cells, extracted core and buffer |
| tank-node peak over both wakes | 1.072 (slow_hot) | not run | 1.263 (fast_cold) | V | at most 1.32 (project row) | CI b0f01f5, rewake | schematic cells, extracted core and buffer |

The rewake bench runs at slow_hot and fast_cold only, where the converter is weakest and where the rail is highest. No row bounds `vlo` during the wake. In the loop bench run of the first plot below, `vlo` at typical, band 0 rises to about 0.455 V for about 40 ns while the code steps down from the start code.

![vlo during the wake at typical](plots/loop_vlo.png)

*`vlo` at typical, bands 0 and 31, from `signoff sim signoff/agrilo.toml loop --corner typical --samples 0` on the final circuits with the earlier integration settings (10 ps step limit, trtol 1, 250 ns wake span), extracted core with schematic cells and LO buffer.*

![LO frequency during the wake at typical](plots/loop_lo.png)

*LO frequency averaged over 16 cycles at typical, bands 0 and 31, from the same two loop bench runs as the plot above.*

![vlo during a wake at each corner](plots/wake_vlo.png)

*`vlo` during a wake at each corner, band 31, from the 250 ns transistor wakes of the model bench in the CI run of commit c43f9dd (schematic cells with the extracted core and buffer), drawn by `measure/plot_model.py`.*

![LO during a wake at each corner](plots/wake_lo.png)

*The LO frequency, averaged over 16 cycles, during the same four wakes. Averages that still hold cycles from before the kick are left out.*

![Model wake at typical](plots/model_wake_typical.png)

*`vlo` and the DCM code during a wake at typical, band 31, the real-number model of the loop against the transistors, both from the model bench in the CI run of commit c43f9dd. The code pins read 0 while `en` is low, and they pass through 0 for a moment when several bits change at once.*

![Distribution of wake times](plots/model_wake_distribution.png)

*Wake-up times of the model over 1000 random bursts at each corner, from `model/sequence_bench.sv` with the parameters that the model bench wrote in the CI run of commit c43f9dd (see Model and long sequences). The model wakes 21 to 56 percent sooner than the transistors, so these times are short.*

### Power

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| active power from the rail at band 13 (the code nearest 2.44 GHz), mean over 220 to 250 ns | | 9.829 | | mW | at most 10 | CI b0f01f5, power | schematic cells, extracted core and buffer |
| power-down current from the rail, `en` low | | | 6.550 (fast_cold, 85 C) | uA | at most 20 | CI b0f01f5, pdown | schematic cells, extracted core and buffer |
| power-down current with the divider ring preset in each of its four states | 6.50 (fast_cold, 85 C) | | 6.52 (fast_cold, 85 C) | uA | at most 20 | `make pdown-presets` | schematic cells and LO buffer, extracted core |

The specification states active power at typical and power-down current at the fast corner at 85 C, and the other corners were not run for either.

![Active power against band code](plots/power_band.png)

*Active power from the rail against band code at typical, from the power bench at codes 0, 8, 16, 24 and 31 in `make datasheet-curves` on 2026-12-22 (schematic cells with the extracted core and buffer): 9.22, 9.82, 9.88, 10.43 and 10.95 mW. The specification's 10 mW applies at 2.44 GHz, which is code 13, and power rises with the VCO current as the frequency falls.*

### Divider, core bias and counter

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| I to Q spacing error against one LO period, both edges | 2.98 (fast_cold) | 3.58 | 5.92 (slow_cold) | ps | at most 15 (project row) | CI b0f01f5, divider | schematic |
| peaking of the core bias loop from `vref_lo` to its sense node | 0 | 0 | 0 | dB | at most 1 (project row) | CI b0f01f5, core_bias | extracted core |
| unknown counter outputs over 608 checks of the reset test | | 0 | | | 0 | CI b0f01f5, logic (Icarus, no corner) | RTL |
| failures of the logic bench around the model, over 3288 checks (wakes, hand-over, second wake, reset during a wake, band and rail steps, both code limits with `alarm`) | | 0 | | | 0 | CI c43f9dd, logic (Icarus, model parameters at typical) | RTL in the model |
| output resistance of the whole converter at a 2.2 GHz LO | 6.66 (fast_cold) | 6.70 | 10.54 (slow_cold) | ohm | at most 18 (project row, budget) | CI c43f9dd, model | schematic |
| routing violations of the counter | | 0 | | | 0 | CI b0f01f5, flow | OpenROAD, sg13g2_stdcell |
| setup slack at the slow Liberty corner (1.08 V, 125 C) | 0.0895 | | | ns | at least 0 | CI b0f01f5, flow | OpenROAD, sg13g2_stdcell |
| hold slack at the fast Liberty corner (1.32 V, -40 C) | 0.1885 | | | ns | at least 0 | CI b0f01f5, flow | OpenROAD, sg13g2_stdcell |

The flow times the counter at a 5.83 ns clock, which is LO/16 at the highest LO of any corner, with a 5 percent derate on cells and nets.

### Characteristics not met or not measured

| characteristic | figure | limit | run | netlist | status |
|---|---|---|---|---|---|
| sideband at f_sw, stretch row | -48.4 dBc at slow_cold, band 31, and 5 of 8 runs above -55 dBc (both slow corners at both band ends, and fast_cold at band 31). It is missed under mismatch at slow_cold and fast_cold too (see Spurs) | at most -55 (stretch) | CI b0f01f5, loop | schematic cells, extracted core and buffer | missed |
| code changes at every band code, fast_cold, window narrowed by 4.2 mV at each reference (0.3492 to 0.3908 V) | 2 changes in the settled record at bands 8, 9 and 10, where the code toggles between 5 and 6. None at the other 29 bands, and `vlo` stays within 0.3369 to 0.3925 V | at most 0 | `make band-sweep`, commit 345456d | schematic cells and LO buffer, extracted core | not met. The half-LSB step there (at least 42 mV) is wider than the narrowed window, and a finer step at the low codes is not designed |
| one-LSB band step while running, band 15 to 16 at typical | `vlo` out of the window for 30.8 ns, down to 0.325 V | `vlo` inside 0.33 to 0.41 V | `make band-steps` | schematic cells and LO buffer, extracted core | not met (see Band changes) |
| wake-up of the model against the transistors, band 31 | model 21.3 to 56.1 percent short: 31.9 against 40.5 ns (typical), 105.2 against 157.2 ns (slow_cold), 75.4 against 125.5 ns (slow_hot), 19.4 against 44.2 ns (fast_cold) | within 15 percent | CI c43f9dd, model | model; schematic cells with the extracted core and buffer | not met (see Model and long sequences) |
| `alarm` asserted at a code limit in the transistors | none | | | | never exercised in a transistor run. The logic bench drives the model's loop to both code limits (see Divider, core bias and counter) |
| comparator decision 1 mV over the trip, rising input | no event at any corner, because the kickback shifts the trip by about 3 mV at the first edge. The falling decision takes 1.82 ns at slow_cold | under 2 ns at slow_cold (budget) | comparator bench, control notes and `make crossings` | schematic | not measured for a rising input |
| comparator offset under mismatch at typical | no sigma is given. Five samples (ten instances) do not establish it, and twenty samples spread wider, with trip points from -7.4 to +3.5 mV about `vref` against -6.1 to -1.7 mV in the first five | sigma under 1.3 mV (budget) | `signoff sim signoff/agrilo.toml comparator --corner typical --samples 20` on commit 0058f88, 2026-12-22 (the trip points are read from each run's log, and signoff counts every run as failed on the rising decision measure), control notes | schematic | missed |
| bootstrapped converter gates to ground, `vlo` 0.386 to 0.393 V | S2 gate (also across the off MC2) 1.36 to 1.38 V at the 1.0 V rail and 1.50 to 1.52 V at 1.2 V. S3 gate and boost node (also across the off MN3 and MC3) 1.26 to 1.30 V at 1.0 V and 1.55 V at 1.2 V | 1.32 V, the sg13_lv figure used for the drains | scratch copy of the converter bench with the cell nodes saved, commit 0058f88, 2026-12-22, converter notes (Open items) | schematic | not checked against the kit's reliability limits |
| converter dead time at ff, 1.0 V, 85 C with bcs passives | 29.3 to 32.2 ps. The converter still regulates there (7.8 ohm at code 31) | 40 to 80 ps (budget) | `make crossings` | schematic | missed |
| `vlo` under mismatch at slow_hot | none | 0.33 to 0.41 V | | | not run |
| counter timing at the 1.0 V rail | the slow Liberty corner is characterised at 1.08 V | no negative slack | CI b0f01f5, flow | OpenROAD, sg13g2_stdcell | not shown. The 5 percent derate is not shown to cover the difference |

The pending list of the project also holds the planted converter fault of the model, which is kept out of CI for its run time, the release run, and the CI run time. The CI run of commit b0f01f5 took 86 minutes on eight cores, where the Agrilo architecture note allows 60. These items concern the verification and not the macro.

## Application notes

### Band changes

The core feeds each band pin to its switch gate through about 5 kohm with its own MIM capacitor to ground, so that the gate stays at the pin's level while the tank swings. The band may be changed in two ways, either one LSB at a time while the LO runs or by any amount while `en` is low. `make band-steps` ran one case of each at typical on 2026-12-21 (schematic cells and LO buffer, extracted core).

- **Jump while `en` is low.** With `en` low from 105 to 155 ns and the band pins moved from 0 to 31 at 120 ns, the second wake behaved like the first. The loop settled at code 8 and 2.207 GHz, and `vlo` was back in the window 75.5 ns after the band move, 40 ns after `en` rose. During that wake `vlo` peaked at 0.416 V and the tank nodes at 1.135 V.
- **One LSB while running.** From band 15 to 16 at 256 ns, the step at which every bank bit changes, the LO moved from 2.414 to 2.399 GHz and the code from 6 to 7. `vlo` rose no higher than 0.393 V, but it fell out of the window, as listed under Characteristics not met or not measured. No other one-LSB step has been run.

We therefore recommend changing the band only while `en` is low. Move the band pins at least 15 ns after `en` falls and raise `en` at least 35 ns after they move, as in the run, and allow a full wake before the LO is used. A change while running must be treated as unverified, and note that `ready` stays high through it.

### Reference source impedance

Both reference pins feed only gates and RC filters. At every decision each comparator's input pair moves charge into its filters (kickback), and the reference pin must absorb it without moving. Every bench feeds each reference through 1 kohm with 5 pF at the pin.

- In the comparator bench (schematic, typical) the trip then lies 3.0 mV below the reference for a rising input and 2.7 mV for a falling one.
- Without the 5 pF, 1 kohm on the reference moved the trip of an earlier comparator sizing by 3.3 mV, and the pin capacitor brought that to 0.4 mV.
- Read on the mean of `vlo` in the band sweep at fast_cold (`make band-sweep`), both comparators trip about 4 to 4.5 mV under their references.

We ask for a source impedance of about 50 ohm at each reference pin, or at most 1 kohm with at least 5 pF placed at the pin. A higher impedance was not run. The references must be at their levels before `en` rises.

`vref_lo` also sets the current of the core's gate bias loop, which forces it across an rppd resistor, and it biases the bank switch nodes through a 2.1 kohm and 0.6 pF filter. Noise on `vref_lo` therefore reaches the gate bias and the bank. The bias loop shows no peaking (see Divider, core bias and counter), and a 10 mV reference step settled with 0.3 to 0.4 percent of overshoot (core bias bench at the four corners, in the VCO notes, extracted core of the four-phase revision).

### Power sequencing and power-down

- Bring up the rail with `en` and `rst_n` low, release `rst_n`, then raise `en`. In every run the rail is at its level from time zero, `rst_n` rises at 2 ns and `en` at 5 ns. A rail ramp was not simulated.
- `en` low powers the macro down. The converter's switches and the precharge turn off, every divider stage rests in precharge, the core's gate bias and the LO buffer's cross-coupled pair are switched off, and `vlo` discharges through the VCO. The current left is given under Power.
- `en` low also reloads the start code, re-arms the precharge and clears `ready` and `alarm`, so the next wake behaves like the first without `rst_n`. The rewake bench holds `en` low for 50 ns, which is the shortest low time that was run.
- No run steps the rail while the LO runs.

### `ready` and `alarm`

`ready` rises one decision after the precharge has been released and the code has held for eight comparator decisions. At 2.44 GHz eight decisions of LO/16 take about 52 ns. It then stays high until `en` or `rst_n` falls, so a later one-LSB correction does not drop it. In the CI run it rose 26.7 to 79.1 ns after the wake had ended in every loop run and never fell again.

- Wait for `ready` before using the LO, or wait for the limit of the wake-up row after `en` rises.
- `ready` does not report a disturbance after it has risen, such as a band change while running or a rail step.

`alarm` rises after eight decisions in a row with the code at 31 while `vlo` is below the window, or at 1 while `vlo` is above it. The first decision that is not pinned clears it. At code 31 the converter is at full strength and still cannot lift `vlo`, for example at a rail under its range, and at code 1 the converter at its weakest still drives `vlo` over the window.

- We suggest treating `alarm` as an LO out of regulation. Drop `en`, and report a fault if `alarm` returns after the next wake.
- No run has driven the loop to a code limit, so the behaviour of `alarm` rests on the RTL alone until the self-checking logic bench is built.

### Reset

`rst_n` is an asynchronous, active-low clear of the counter. The counter combines it with `en`, so either one low reloads the start state (code 6, precharge armed, `ready` and `alarm` low).

- `rst_n` is needed at power-up, because the counter's registers start unknown. The Icarus reset test starts with every input unknown and checks every output bit after power-up, after two wakes, with `en` low and the clock stopped, and with `rst_n` low during a wake.
- With `rst_n` low and `en` high the counter holds code 6 with the precharge armed while the analog blocks run. No transistor run covers that state, so assert `rst_n` only while `en` is low.
- A wake after `en` low needs no `rst_n` (the rewake bench).

## Model and long sequences

The real-number SystemVerilog model (`model/`) describes the loop by the currents of its blocks into `vlo`, with the real counter logic. Its parameters come from block decks that the model bench runs at each corner: the VCO's frequency and current against `vlo` at both band ends, its fast pushing, each converter module's output resistance and the output capacitance, the ripple, the comparators' trip points and input filter, and the start-up block's precharge current, detector levels and kick delay. The model settles at the transistors' LO within 1 MHz at every corner, but it wakes too soon, as the table shows. Its wake-up figures are therefore a lower bound, and the transistor figures under Wake-up are the ones to design to.

| corner | model wake-up, band 31 (ns) | transistor wake-up, band 31 (ns) | error | settled LO, model / transistors (GHz) |
|---|---|---|---|---|
| typical | 31.9 | 40.5 | 21.3 % | 2.2060 / 2.2068 |
| slow_cold | 105.2 | 157.2 | 33.1 % | 2.1470 / 2.1477 |
| slow_hot | 75.4 | 125.5 | 39.9 % | 2.1381 / 2.1391 |
| fast_cold | 19.4 | 44.2 | 56.1 % | 2.2847 / 2.2850 |

The figures come from the model bench in the CI run of commit c43f9dd (model, and schematic cells with the extracted core and buffer for the transistor wake). The specification asks for agreement within 15 percent, which is not met. The transistors dip deeper after the kick at typical and fast_cold, which steps the code two LSB higher and keeps `vlo` near the top of the window for about 20 ns, and at the slow corners their LO runs 25 to 150 MHz above its settled value for about 100 ns after the kick, which the model does not reproduce.

### Long sequences

1000 bursts at each corner, with seed 2024, ran through the model with the model bench's parameters from the CI run of commit c43f9dd (`model/sequence_bench.sv` and `measure/sequences.py`, the second half of `make model-sequences`, run by hand on 2026-12-22 on commit 9005ff2). `en` is low for 30 to 300 ns between bursts, the band jumps to a random code in a quarter of those gaps, bursts last 400 to 1500 ns, and in two thirds of them the rail steps between 1.0 and 1.2 V or the band steps by one LSB 300 ns or more after `en`. Wake-up is read up to the first step.

| corner | wake-up, least / median / most (ns) | bursts that never settled | `vlo` after the wake, before a step (V) | `vlo` after a rail or band step (V) | settled codes |
|---|---|---|---|---|---|
| typical | 18.0 / 27.6 / 41.2 | 0 | 0.3301 to 0.4030 | 0.2807 to 0.4802 | 5 to 12 |
| slow_cold | 71.5 / 88.0 / 114.0 | 0 | 0.3473 to 0.4007 | 0.2964 to 0.4603 | 8 to 21 |
| slow_hot | 41.0 / 54.6 / 78.6 | 0 | 0.3302 to 0.4097 | 0.2961 to 0.4676 | 9 to 22 |
| fast_cold | 17.0 / 27.4 / 57.0 | 0 | 0.3303 to 0.4099 | 0.2803 to 0.4860 | 5 to 12 |

- Every burst settled, and no wake came near 200 ns in the model.
- An instantaneous rail step of 0.2 V while the LO runs moves `vlo` out of the window in the model, down to 0.28 V for a step down and up to 0.49 V for a step up, until the counter has stepped the code, because the converter's output follows half the rail. One-LSB band steps kept `vlo` within 0.336 to 0.406 V in the model, while the transistor run at band 15 to 16 left the window (see Band changes). The drains then peak near 3.2 times 0.49 V, about 1.56 V, over the 1.32 V that the specification sets for the drain peak. No transistor run covers a rail step, and we recommend keeping rail steps slow against the comparator clock or making them while `en` is low.
