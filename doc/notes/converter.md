# Converter design notes

The converter regulates `vlo` with five binary-weighted modules of switched-capacitor cells. These notes give the four-phase design and its figures, then the failures met on the way, with cause and fix. Every figure comes from the schematic (`benches/converter.sp`, code 31, rload 60 ohm, unless stated).

## Four phases

Each module holds four cells (`spice/sc_module.spice`): I, I inverted, Q and Q inverted. The I pair runs in antiphase from the phase generator on `clk_i`, and the Q pair from a second phase generator on `clk_q`, one LO period (a quarter of the switching period) later. Each cell is half of the two-phase cell, so the flying capacitance stays 80 pF and the switch width is unchanged. The one exception is the S3 boost capacitor (see below). Each module drives its cells through two gated drivers (`sc_driver`), one for each phase generator, instantiated with m equal to the weight.

| port | description |
|---|---|
| vdd, vss | rail and ground |
| vlo | LO supply, with the 150 pF output capacitor inside the converter |
| clk_i, clk_q | LO/4 clocks from the divider, Q one LO period after I |
| mod_en0 to mod_en4 | module enables, weights 1, 2, 4, 8 and 16 half-LSB units |

The phase generator (`noc`) has a clock buffer, a NOR pair with direct cross-coupling, and two inverters for each phase onto its bus. The first inverter pulls down through a 4 um NMOS into 2.1 kohm of rppd, so each phase rises one RC after the other has fallen. That RC sets most of the dead time.

The figures below come from `benches/converter.sp` on the schematic, at code 31 with a 60 ohm load and the LO at 2.44 GHz through the divider. The ripple tones are peak amplitudes from a single-bin DFT over the last eight switching periods. The overhead is the rail power less the ideal 2:1 input power and includes the phase generators, which are given alone as the rail power at code 0.

| corner | vlo (V) | rout (ohm) | dead time (ps) | ripple p-p (mV) | 2 f_sw (mV) | 4 f_sw (mV) | overhead (mW) | phase generators (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | 0.523 | 8.49 | 49.2 to 50.3 | 5.16 | 0.031 | 1.39 | 10.64 | 0.56 |
| slow_cold | 0.386 | 17.25 | 66.7 to 67.7 | 4.74 | 0.028 | 0.81 | 7.01 | 0.37 |
| slow_hot | 0.392 | 16.06 | 50.5 to 51.4 | 4.57 | 0.022 | 0.80 | 7.01 | 0.37 |
| fast_cold | 0.528 | 7.74 | 44.7 to 45.2 | 5.73 | 0.040 | 1.59 | 10.92 | 0.58 |
| typical, code 8 | 0.387 | 32.77 | 52.9 to 53.2 | 3.22 | 0.017 | 0.91 | 3.15 | 0.56 |

The two-phase converter gave 12.1 mV of ripple, 8.04 ohm and 8.42 mW of overhead at typical, code 31. With four phases the 2 f_sw tone is under 0.05 mV at every corner, where about 5 mV would be allowed, and what remains sits at 4 f_sw, the LO frequency. Mismatch between the I and Q pairs is not simulated, because the m copies of a cell share one mismatch draw.

## Switch width for the VCO current

The core of the four-phase revision draws 8.5 to 9.7 mA at band 31 at the slow corners (coverage bench, schematic), and the first four-phase converter reached only 17.25 ohm at slow_cold at code 31, so it could not hold `vlo` above about 0.35 V at the 1.0 V rail. The switches, their boost devices and the last three driver stages are now 1.5 times the half cell: three quarters of the two-phase cell. The flying capacitance is unchanged.

| corner | rout (ohm) | dead time (ps) | ripple p-p (mV) | 2 f_sw (mV) | 4 f_sw (mV) | overhead (mW) |
|---|---|---|---|---|---|---|
| typical | 6.47 | 48.7 to 50.0 | 6.34 | 0.45 | 1.78 | 14.85 |
| slow_cold | 11.38 | 66.0 to 68.1 | 5.18 | 0.57 | 0.99 | 9.75 |
| slow_hot | 10.71 | 50.3 to 51.8 | 4.99 | 0.48 | 0.96 | 9.77 |
| fast_cold | 6.31 | 44.2 to 44.8 | 7.40 | 0.37 | 2.13 | 15.26 |

These come from `benches/converter.sp` at code 31 with a 60 ohm load (schematic). The overhead at code 31 grew with the switches, but the loop settles at a lower code for the same current, so the drive power at the operating point changes little. The 2 f_sw tone rose from under 0.05 mV to about 0.5 mV, which we have not traced; it is still a tenth of what the 1.22 GHz spur allows.

Switches at 1.25 times the half cell were tried against the limit cycle at fast_cold, band 0 (see the integration notes, DCM loop). With the recentred core they settled at code 28 at slow_cold and slow_hot, band 31, three codes from the top, and put `vlo` at the bottom of the window at fast_cold, band 0, so the 1.5 times switches stay.

## Four phases: failures

- **Dead-time spread.** The phase generator with its core halved (5 um NOR PMOS, 0.5 um NMOS, 2.4 kohm of rppd in the feedback) gave 46 ps at fast_cold and 103 ps at slow_cold, on a scratch bench with the divider, both phase generators and 31 driver units on each bus. Sixteen variants of NOR size, rppd length and a MIM load on the delayed node kept a spread of 2.0 to 2.7 between those corners, where the 40 to 80 ps window allows at most 2.0, and the one variant at 2.0 ran at 63 to 127 ps. The delayed node was detected by the NOR itself, whose series PMOS then took most of the delay (139 ps against 50 ps from x2d to x1 at slow_cold and fast_cold), and whose threshold moves with the corner. We now cross-couple the NOR pair directly and put the delay into the first phase inverter, which pulls down through a 4 um NMOS into rppd. ph1_n then falls as an RC into the threshold of the second inverter, which stays near half the rail, so the delay spreads only with the rppd and the gate capacitance. 3.8 um of rppd gave 44.7 to 67.7 ps over the four corners.
- **Output resistance of the halved cell.** With every size halved, the output resistance at slow_cold was 19.05 ohm, against 16.9 ohm for the two-phase converter. On the same bench at slow_cold, the two-phase converter with two half cells in place of each old cell read 18.27 ohm, half cells with full-size boost devices 18.50 ohm, the old finger count (narrower fingers) 18.80 ohm, and the four-phase converter with I and Q on one clock 18.44 ohm. The half cell is therefore weaker than half of the old cell, mostly in its single-finger switches, whose drains are no longer shared, and interleaving costs about 0.4 ohm. Larger last driver stages (4/2 um per unit) alone gave 17.82 ohm and a 10 by 10 um S3 boost capacitor alone 18.43 ohm. We kept both, with the second driver stage at 1.5/0.75 um: 17.25 ohm at slow_cold and 16.06 ohm at slow_hot, for about 0.8 mW more overhead at slow_cold, code 31.
- **Dead-time probe.** The phase buses are now ports of the phase generator, so the bench reads `xconv.ph1_i` and its three siblings. The first run probed `xconv.xnoc_i.ph1`, found no vector and printed 0.
- **DFT check.** In a scratch copy of the bench at typical, a known 2 mV tone at 2 f_sw and a 3 mV tone at 4 f_sw on a 0.35 V level, sampled on the bench's own time points, first read 2.153 mV and 3.180 mV. The window edges fall between time points, and the DC level leaked into both bins. The bench now subtracts the window mean first. The same check then read 1.9988 mV and 2.9986 mV, and a 2 mV tone added to v(vlo) moved the 2 f_sw reading to 2.0212 mV against the 2.0213 mV expected from the vector sum.
- **Vectors after reset.** A vector made in `.control` belongs to the plot of its run, so after `reset` and the code-0 transient the switching-frequency vector was gone and the measure failed. The bench now writes the constants out.

## Two phases

The sections below cover the two-phase first cut.

### Gate drive power at full code

The first sizing (S1 8 um, S2 to S4 5 um per unit, final drivers 3/6 um per unit, 10 fF of route per unit and net) drew 8.9 mW of overhead above the ideal 2:1 input power at typical. The switch gates account for only about 2 mW of that. Driver self-load and the wire estimates take most of the rest. Shrinking the drivers to 2/4 um brought it to 7.1 mW but slowed the edges at the slow corners, which cost output resistance.

We kept the larger drivers. The overhead scales with the code because disabled modules do not toggle, and the loop settles near code 6 to 7 at typical (1.95 mW of overhead at code 6). The 2.5 mW budget is therefore met at the operating point, but not at code 31.

### Output resistance at the slow corners

With 5 um for S3 and a 7 um by 7 um boost capacitor, S3 reached only about 0.8 V of gate-source voltage at slow_cold. It dropped twice the voltage of S2, and the output resistance was 23 ohm at slow_hot and 19 ohm at slow_cold. Note that slow_cold, not slow_hot, was the weaker corner for the bootstrapped switches. The cause was charge sharing between the boost capacitor and the S3 gate, which is discharged to ground every cycle, plus slow driver edges at 1.0 V.

The fix widened S3 to 7 um, enlarged its boost capacitor to 12 um by 12 um and took 1 um from S4, which has the full rail and sees no body effect. It also restored the 3/6 um final drivers and sped up the dead-time NOR (below). The result is 16.1 ohm at slow_hot and 16.9 ohm at slow_cold.

### Dead time

The first phase generator took its NOR feedback from the buffered phases and gave 156 ps of dead time at typical. Feedback from the NOR outputs with 4 um PMOS still gave 48 ps at typical and 93 to 99 ps at the slow corners. With 10 um PMOS the gate delay fell to 17 ps at typical and 39 ps at slow_cold, which is too short. A poly resistor (rppd, 2.5 kohm) in each feedback path then gave 69 to 110 ps and raised the ripple. At 1.2 kohm the dead time is 46 ps at typical, 73 ps at slow_hot, 79 ps at slow_cold and 39 ps at fast_cold. The fast_cold figure is 1 ps under the 40 ps floor.

### Bench failures

- `{rload}` is not visible in `.control`, so the load current is measured through a zero-volt source in series with the load.
- The dead-time measure at module 4 found no edge at codes below 16, because that module is off. It now reads the shared phase bus inside the phase generator, which toggles at every code. At code 31 and fast_cold the bus reads 38.8 ps against 37.2 ps at the module 4 outputs.
- The first dead-time measure paired edges from different cycles at fast_cold. Each rising edge is now searched from the falling edge before it.
- With the start level on `vlo` changed from 0.514 to 0.529 V, the operating point at code 31 failed with NaN node voltages after gmin and source stepping. A 10 Gohm `rshunt` option fixed it without changing any figure.

## Open items

- The 4 f_sw ripple is 0.8 to 1.6 mV at code 31. Its effect on the LO lands at DC and 2 f0, and the loop bench has not yet measured the sidebands with four phases.
- The overhead at code 31 rose from 8.42 to 10.64 mW at typical. At code 8 it is 3.15 mW, of which 0.56 mW is the two phase generators.
- The half cell's switches have one finger each. In layout the m copies of a module should be merged into multi-finger devices with shared drains, which the schematic does not credit.
- In normal regulation the S2 gate sits above 1.32 V, the figure that the specification uses for the drains, at both rail ends, and the S3 gate and its boost node at the 1.2 V rail. In a scratch copy of `benches/converter.sp` that also saved the cell nodes of module 3, with `vlo` at 0.386 to 0.393 V (code 31 into 40 ohm at slow_cold and slow_hot, code 8 into 45 ohm at typical and fast_cold, schematic, commit 0058f88, 2026-12-22), the S2 gate `g2`, which the off MC2 also holds from drain to gate, peaked at 1.36 to 1.38 V at the 1.0 V rail and at 1.50 to 1.52 V at 1.2 V. The S3 gate `g3` and its boost node `b3`, held by the off MN3 and MC3, peaked at 1.26 to 1.30 V and at 1.55 V. Each figure is to ground, the bulk of every NMOS here. No run has checked them against the kit's reliability limits.
