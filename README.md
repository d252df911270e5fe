# Agrilo

Agrilo is a 2.4 GHz local oscillator IP for the radio of a wireless sensor chip on IHP SG13G2.
A tail-less Class-D VCO runs from its own switched-capacitor converter, which it clocks through
a TSPC divider. The converter regulates the LO supply `vlo` by digital capacitance modulation
(DCM): two clocked comparators hold `vlo` inside a reference window, and an up/down counter
enables binary-weighted converter modules. There is no LDO. The macro draws from a 1.0 to 1.2 V
rail, works from -20 to 85 C, and wakes in well under the 200 ns that the burst timing allows.

```
 vdd ──┬─────────────────┬──────────────────┬────────────────┐
       │                 │                  │                │
  ┌────┴─────┐   ┌───────┴───────┐   ┌──────┴──────┐  ┌──────┴──────┐
  │ startup  │   │ converter     │   │ tspc_div2   │  │ comparator  │◄─ vref_lo, vref_hi
  │ precharge│   │ noc, 5 modules│◄──┤ x4          ├─►│ x2, RC input│
  │ and kick │   │ 2 cells each  │   │ LO/4, LO/16 │  └──────┬──────┘
  └────┬─────┘   └───────┬───────┘   └──────▲──────┘         │ below, above
       │    vlo (150 pF) │                  │         ┌──────▼──────┐
       └────────┬────────┘                  │         │ dcm_ctrl    │◄─ en, rst_n
                │ centre tap                │         │ (SV)        │─► code[4:0], pre_en
      ┌─────────┴──────────┐      ┌─────────┴──┐      └─────────────┘
      │ tank 2 nH, Q 10    │      │ lo_buffer  │
      │ vco_core with bank ├─────►│            │
      └──┬──────────────┬──┘      └────────────┘
       lo_p           lo_n ◄── band[4:0]
```

The design follows the plan in the Agrilo architecture note, with the changes that its review
asked for (see `doc/design_review.rst`). Two changes are our own and are described in the
design notes. The converter has a fifth module of half an LSB, so the DCM code is five bits in
half-LSB units, and the VCO gates are coupled through capacitors and biased near threshold,
because the directly cross-coupled pair would not start at slow_cold.

## Results

RESULTS_TABLE

## Running it

The project needs the tools of this machine: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, xschem, Icarus Verilog, Python 3 with numpy, scipy and matplotlib, and `signoff`,
the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make loop` | builds the netlists and the logic, runs the loop bench at the typical corner (both band ends), prints its figures and writes `doc/plots/loop_vlo.png` and `doc/plots/loop_lo.png` |
| `make test` | runs the measurement tests (spur and wake-up readers, worst-case picker, waveform reader) |
| `bash .ci/run` | what CI runs: installs the Python packages, builds, tests, then `signoff run` on each configuration in `signoff/` and prints the pending list |

A single bench at one corner runs with `signoff sim signoff/agrilo.toml BENCH --corner typical`.
Add `--samples 0` to the loop bench to skip the mismatch samples.

## Repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE above the leaves: module, converter, macro top, tank model |
| `rtl/` | `dcm_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice benches |
| `measure/` | spur, wake-up and waveform measurement code, and the loop plots |
| `tests/` | measurement tests, their input cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
