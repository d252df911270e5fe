# VCO, LO buffer and start-up design notes

Every figure here comes from the schematic, run with `signoff sim build/scratch/vco.toml BENCH --corner CORNER`.

## Design

The core is a tail-less Class-D pair (2 x 500 um at 0.13 um) with gates coupled through 1.9 pF cap_cmim and biased from vdd. A long-channel PMOS source and an NMOS diode (both 0.15/40 um, about 0.15 uA) set the gate bias near 0.6 V, held by 10 pF and fed to each gate through 5 kohm rppd. The bank has five binary-weighted cells. Each cell is a pair of 54 fF unit cap_cmim with a 13.5 um NMOS switch between them, and the switch nodes go to the rail through 10 kohm rppd when the bit is off. The fixed floating cap is 26.5 x 26.5 um (1.05 pF).

| figure (typical, vlo 0.37 V unless given) | value | bench, corner |
|---|---|---|
| f_low_ghz (code 31) | 2.264 | coverage, typical |
| f_high_ghz (code 0) | 2.670 | coverage, typical |
| pushing_mhz_per_v, worst band end | 198 | coverage, typical |

## Failures met

- **DC-coupled pair too weak.** The first cut had the gates wired straight to the opposite drain (240 um, then 500 um). At typical the drain peak was only 2.1 times vlo and the current 4 mA. At slow_cold and vlo 0.33 V neither band end oscillated, even after a 100 mA kick, because the pair turns off when the opposite drain falls under a threshold of about 0.6 V. We moved to capacitively coupled gates biased near the threshold, which oscillates at slow_cold, slow_hot and fast_cold.
- **Coverage bench window too short.** At 2.24 GHz twenty periods did not fit between 8 and 16 ns, so the code 31 measures failed. The run now lasts 18 ns and counts from 7 ns.
- **Duplicate device names in startup.** A NAND and an inverter produced the same instance name and ngspice stopped. NAND devices now carry an underscore and an index.
- **Precharge stalled at 0.15 V.** With the 50 kohm gate resistors and a 0.6 pF bias cap, the rising vlo coupled through the gate caps and lifted the gate bias by about 0.1 V, which recovers over microseconds. The pair then drew 45 mA and the precharge stopped near 0.15 V. A 10 pF bias cap and 5 kohm gate resistors fixed it.

## Open items

- Pushing is 198 MHz/V at typical and 241 MHz/V at fast_cold, over the 150 MHz/V budget.
- Before it oscillates, the biased pair loads vlo with about 30 mA at 0.3 V (typical, DC). The precharge PMOS is 240 um wide to carry it.
- Start-up at typical: the VCO starts by itself near vlo 0.2 V, before the kick, and the precharge then overshoots to 0.45 V, above the window. The detector chatters, probably on LO-rate ripple on vlo. This breaks the precharge rule and must be fixed before the loop bench.
- Off switches have their drains at the rail while the tank swings, so gate-drain stress reaches about 2 V at 1.2 V. This needs a reliability check or a lower bias.
- The kick switch (50 um) loads lo_p only, so the tank is not symmetric.

## Start-up rework

We traced the overshoot to a relay loop, not to LO ripple on `vlo`. The precharge PMOS (240 um, gate to ground) delivered about 40 mA while the idle pair drew about 30 mA, so `vlo` crawled from 0.15 to 0.2 V until the pair started by itself. Once it oscillated the load fell to about 10 mA and the spare current slewed `vlo` at about 0.2 V/ns. The detector (12 uA tail, about 1 ns to switch) then let `vlo` swing between 0.2 and 0.45 V. The ripple on `vlo` at the LO rate is only a few mV on 150 pF.

The fix has three parts:

- The pair gates are now biased by a mirror. The diode is 0.15/0.13 um (the pair length) and is fed about 1.5 uA by a 0.15/4 um PMOS, so the idle pair draws about 9 mA at 0.33 V in place of 30 mA.
- The precharge switch feeds `vlo` through RPRE (rppd 25/4 um, about 40 ohm), which limits it to about 13 mA at 1.0 V and 19 mA at 1.2 V.
- The detector tail is 16 um (about 50 uA), which halves its delay.

| figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| t_osc_ns | 9.55 | 22.1 | 16.2 | 6.09 |
| vlo_peak_v | 0.355 | 0.339 | 0.332 | 0.368 |
| drain_peak_v | 0.956 | 0.919 | 0.872 | 0.997 |
| i_vco_ma (70 to 80 ns) | 7.82 | 7.60 | 7.21 | 7.40 |
| mean `vlo`, 70 to 80 ns (V) | 0.303 | 0.293 | 0.288 | 0.317 |

These come from the schematic, `startup` bench, `vlo` preset to 0. The bench has no converter, so the precharge keeps cycling around the trip level for the whole run, and `i_vco_ma` is taken near 0.3 V.

The overshoot is still there. The peak exceeds the 0.33 V trip level by 2 to 38 mV and exceeds `vref_lo` (0.345 V) at typical and fast_cold, where the rail is 1.2 V and the precharge is strongest. The rule is therefore still broken at those two corners, although by far less than before (0.450 V). The next step is a detector with more gain. Its input pair runs in strong inversion, so the offset set by the 1.6 width ratio grows with the tail current, and the single stage has a gain of only about 12.

Starts from a preset `vlo` are worse. Here `en` rises at 0.1 ns (schematic, `startup` bench, `--at vlo_init`):

| preset | corner | t_osc_ns | vlo_peak_v | drain_peak_v |
|---|---|---|---|---|
| 0.2 V | typical | 3.84 | 0.418 | 1.146 |
| 0.3 V | typical | 3.32 | 0.481 | 1.315 |
| 0.2 V | slow_cold | 3.92 | 0.363 | 0.983 |
| 0.3 V | slow_cold | 3.90 | 0.403 | 1.066 |

While `en` is low, MOFF holds `det_out` low, so `below` is asserted. The precharge therefore turns on at `en`, before the detector tail and the bias have settled. The likely fix is to make the idle state "not below", either by pulling `det_out` high while `en` is low or by gating the NAND with a short delay after `en`. We have not tried either yet.

### Gate bias of the core

We tried lower gate bias as a way to cut the idle load. The results below come from a debug deck (core, tank and kick, `vlo` from a source), not from a project bench.

| gate bias | corner, `vlo` | idle load | drain peak / `vlo` |
|---|---|---|---|
| 0.63 V (old divider) | typical, 0.30 V | 31.6 mA | 2.63 |
| 0.57 V (old divider) | slow_cold, 0.33 V | 7.4 mA | 2.41 |
| 0.48 V (mirror, 0.5 um diode) | typical, 0.30 V | 5.6 mA | 2.33 |
| 0.58 V (mirror, 0.15 um diode, kept) | slow_cold, 0.33 V | 8.6 mA | 2.45 |
| 0.51 V (mirror, kept) | typical, 0.33 V | 9.0 mA | 2.47 |

Lower bias cuts the idle load but also cuts the swing, because both devices are off around the crossing. No bias that we tried reaches 2.5 times `vlo` at slow_cold and 0.33 V. The old divider does not reach it either. A larger coupling capacitor (50 um square) gained only 0.03.

## Phase noise and supply transfer

`pn` takes the tank and bank noise from .noise on a copy of the core with its supply pin grounded, so the pair is off. The carrier comes from a 14 ns transient. The pair is given a noise factor of 2, which is an assumption. A check deck showed that rppd makes full thermal noise in .noise (4kT/R to within 1 percent).

| figure (typical, band 31, 0.37 V) | value | bench |
|---|---|---|
| pn_1mhz_dbc_hz (estimate) | -127.6 | pn |
| tank resistance, differential | 252 ohm | pn |
| loaded Q | 8.7 | pn |
| differential amplitude | 0.90 V | pn |
| AM sideband, 10.4 mV at 1.13 GHz | -39.0 dBc | supply_transfer |
| PM sideband | -48.1 dBc | supply_transfer |
| AM transfer | 2.15 per volt | supply_transfer |
| FM transfer | 849 MHz/V | supply_transfer |

The AM part dominates. A swing that followed `vlo` one to one would give 2.7 per volt, so the measured swing follows at about 0.8. At 2 f_sw, the -45 dBc row then needs the ripple component under about 5 mV. The FM transfer at 1.13 GHz is four times the static pushing. The split into AM and PM uses the carrier phase from a single-bin DFT and has not been checked against a synthetic carrier, so this figure needs a check before it is used.

## Failures met, start-up rework

- **Wide detector pair.** Moving the pair into weak inversion (32 and 51 um) stopped the detector output from rising, and `vlo` reached 0.46 V. The cause was not found in the time available. We reverted the change.
- **Two-stage detector with hysteresis.** A second gain stage and a switched hysteresis leg made `below` switch cleanly. However, the strong-inversion offset moved the trip level up to 0.35 V at typical, so the peak rose to 0.362 V. We reverted this change as well.
- **Locked run folder.** Two `signoff sim` runs of the same bench at different corners collide on the run folder. We ran them in one command (`--corner a,b -j 2`) or with `--out`.
- **pn deck.** A `save` line placed before `.noise` leaves the noise plot empty. A one-point noise sweep also gives scalars, which cannot be indexed. The deck now runs the AC and noise analyses before the `save` line.
- **supply_transfer deck.** `linearize` opens a new plot, so values from `meas` have to be carried over in variables.

## Open items, start-up rework

- The core bias now draws about 1.5 uA from the rail at all times, because the core has no enable. This counts against the power-down budget.
- The 0.15/0.13 um bias diode mismatches badly (sigma of a few tens of mV), and the idle load follows it.
- The precharge overshoots at typical and fast_cold, and more so from a preset `vlo`. See the table above.

## Core gate bias with enable

We confirmed that the old mirror bias caused the slow `vlo` creep. In a 400 ns run of the old `startup` bench (typical, schematic) the gate bias was pushed from 0.55 V at 20 ns to 0.582 V at 50 ns by the start-up transient, then fell back to 0.577, 0.564 and 0.547 V at 100, 200 and 400 ns. The VCO current fell from 7.5 to 6.3 mA over the same time. The 10 pF node was fed by about 1.5 uA, so its time constant was a few hundred ns.

The core now has an `en` input. Port order is `vco_core lo_p lo_n band0 band1 band2 band3 band4 en vdd vss`.

| device | size | role |
|---|---|---|
| MPI, MNI | 0.6 / 0.3 um | `en_b` |
| MSW | PMOS 16 um, ng 2 | bias supply switch, also carries the start boost |
| RB | rppd 0.5 x 34 um | about 40 uA into the diode |
| MB2 | NMOS 5 / 0.13 um | diode at the pair length |
| MBST | PMOS 12 / 0.13 um | start boost, on while the bias is under the sense threshold |
| MCN, MCP | NMOS 0.3 / 2 um, PMOS 0.15 / 2 um (gate at vss) | sense stage |
| MBP, MBN | 0.3 / 0.3 um | boost drive |
| MPD | NMOS 1 um | holds the gates at 0 V in power-down |
| CG | 20 x 20 um cap_cmim | bias decoupling |
| RG1, RG2 | rppd 0.5 x 2.5 um (about 1.3 kohm) | gate feed |

Each gate node carries about 3 pF (1.9 pF coupling plus the pair gate), so the bias has to deliver about 3 pC at enable. A resistor and diode alone take 50 ns or more at the 1.0 V rail. The boost charges the node in a few ns and turns off at the sense threshold. At typical and fast_cold the sense threshold sits above the diode point, so the boost stays slightly on and sets the bias.

| figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gate bias, DC (V) | 0.554 | 0.551 | 0.497 | 0.529 |
| bias current from the rail, DC (uA) | 83 | 25 | 27 | 91 |
| idle pair load at `vlo` 0.33 V, DC (mA) | 15.7 | 5.0 | 5.5 | 16.9 |
| bias error 20 ns after `en` (mV) | -19 | +16 | -15 | +7 |
| swing ratio, peak differential over `vlo`, 0.33 V | 2.57 | 2.26 | 2.21 | 2.61 |
| swing ratio at 0.37 V | 2.58 | 2.32 | 2.26 | 2.62 |

The DC rows come from a scratch operating-point deck and the others from a scratch transient deck (core, tank, buffer and kick, `vlo` from a source, `en` at 2 ns, kick at 40 ns, +40 mV step on `vlo` at 70 ns). All are schematic. The bias error is taken against the mean over 100 to 110 ns. With `en` low the core draws 0.8 nA at typical and 62 nA at fast_cold and 85 C.

Coverage bench, schematic, with the new bias:

| corner, `vlo` | f_low_ghz | f_high_ghz | pushing_mhz_per_v |
|---|---|---|---|
| typical, 0.33 | 2.269 | 2.683 | 130 |
| typical, 0.41 | 2.275 | 2.692 | 100 |
| slow_cold, 0.33 | 2.173 | 2.605 | 94 |
| slow_cold, 0.41 | 2.178 | 2.612 | 86 |
| slow_hot, 0.33 | 2.176 | 2.611 | 85 |
| slow_hot, 0.41 | 2.180 | 2.617 | 78 |
| fast_cold, 0.33 | 2.358 | 2.763 | 148 |
| fast_cold, 0.41 | 2.365 | 2.774 | 119 |

Coverage misses at fast_cold and 0.41 V, where code 31 is 4.9 MHz above 2.36 GHz. Pushing is now under 150 MHz/V at every corner.

## Start-up cell, third cut

The cell now has 26 MOS devices in place of 67.

- The detector tail is a PMOS (4 / 0.5 um) switched by `en_b`, so the separate bias branch is gone. The input pair is 2 and 3.2 um at 0.25 um, which puts the trip near 0.30 to 0.32 V at typical.
- MUP pulls `det_out` high while `en` is low, so the idle state is "not below". The precharge stays off until the detector has settled.
- The precharge gate is a single NAND of `below` and `pre_en` with 8 um devices driving MPRE directly.
- The kick is a NAND of `det_out` and a timer node, buffered onto MKICK. The timer charges through a weak PMOS, is discharged by `clk` edges through a 10 fF and 10 kohm differentiator, and is reset by the kick itself, which sets the pulse width.

Start-up bench, typical, `vlo` from 0, schematic: `vlo_peak_v` 0.354, `t_osc_ns` 9.06, `drain_peak_v` 0.843, `i_vco_ma` 12.0 at `vlo_end_v` 0.237. The t_osc figure is a false trigger. The VCO does not keep oscillating, because the pair's idle load (12 to 16 mA near 0.3 V with the new bias) pulls `vlo` down by about 80 mV/ns once the precharge turns off, and the kicks land while `vlo` falls. The first precharge ramp still overshoots the trip by about 40 mV because the detector takes about 0.7 ns at 0.12 V/ns. The other corners and the presets were not run.

## Failures met, bias and start-up rework

- **Resistor and diode only.** 40 uA through 17 kohm left the bias at 0.26 V 20 ns after `en` (typical), because the gate nodes need about 3 pC. A PMOS wired as a diode in parallel helped at 1.2 V but not at the 1.0 V rail.
- **NMOS follower boost.** At slow_cold it stops near 0.4 V for lack of gate drive, so the start stayed slow.
- **Sense stage with a PMOS load on the bias.** The load PMOS lost its gate drive at 1.0 V, so the sense threshold fell to about 0.25 V and the boost never acted at slow corners. The load PMOS gate now goes to vss.
- **Boost through a 2 um switch.** The switch dropped `bias_top` to 0.69 V, which starved the boost. MSW is now 16 um.
- **Wider sense device (0.6 um).** The bias undershot and recovered slowly, and the swing ratio fell to 2.40 at typical. We kept 0.3 um.
- **Level-sensitive clock reset.** A static `clk` held the timer low, so no kick could fire before the divider ran. The clock now reaches MDC through a differentiator.
- **Detector ratio 2.5.** The trip fell to about 0.25 V and the kicked tank decayed. We went back to 1.6.

## Open items, bias and start-up rework

- With the boost the idle load at typical and fast_cold is 16 to 17 mA at 0.33 V (it was 9 mA). As a result, start-up at typical fails in the `startup` bench. The next step is a lower sense threshold (between 0.3 and 0.6 um for MCN) or a larger diode, checked against the swing ratio at slow corners.
- The swing ratio is 2.2 to 2.3 at slow_cold and slow_hot. No bias we tried reaches 2.5 there. At slow_cold the pair is weak near the crossing, which limits it.
- Coverage at fast_cold and 0.41 V misses by 4.9 MHz.
- The precharge peak still exceeds `vref_lo` less 15 mV (0.354 V at typical).

## Core bias and start-up, third pass

### Core gate bias

The boost and sense stage is gone. The gate bias is now a plain mirror that is fast because it runs at a few hundred uA: RB (rppd 1 x 6 um, about 1.6 kohm) from the switched rail into MB2 (NMOS 10 um, ng 2, at the pair length), with RG1 and RG2 cut to 0.5 x 1.2 um (about 0.6 kohm). MSW is now 4 um because it no longer carries a boost. The core has 22 MOS devices (it had 27).

| figure, schematic, scratch deck `build/scratch/g/bias.sp` | typical | slow_cold |
|---|---|---|
| gate bias in oscillation (V) | 0.603 | 0.622 |
| gate bias error 10 ns after `en` (mV) | -41 | -158 |
| gate bias error 20 ns after `en` (mV) | +10 | -23 |
| swing ratio at `vlo` 0.37 V | 2.66 | 2.54 |
| swing ratio at `vlo` 0.41 V | 2.67 | 2.54 |
| VCO current at 0.37 V, oscillating (mA) | 8.9 | 7.6 |
| rail current with `en` high, core bias and lo_buffer (uA) | 562 | 366 |
| rail current with `en` low, core and lo_buffer (nA) | 1.2 | 0.03 |

The deck holds `vlo` from a source, raises `en` at 2 ns, kicks at 40 ns and steps `vlo` by 40 mV at 70 ns. The swing ratio is the peak differential over the mean `vlo` in 60 to 70 ns and 100 to 110 ns. The higher bias buys the swing ratio at slow_cold, but it costs about 2 mA of VCO current at typical and about 0.4 mA of bias current, which counts against the 10 mW active power row. slow_hot and fast_cold were not run on this deck, and the power-down current at fast_cold and 85 C was not run.

### Start-up

The kick no longer fires while the VCO runs. In the second pass the timer was charged faster than the clock edges emptied it, so kicks landed on a running tank and each pulled about 20 mA from `vlo`. MDC is now 4 um, CDC is 5 x 5 um and RDC is back at 10 kohm, so that each edge of the slow (about 150 ps) converter clock holds MDC on for about 0.5 ns and empties the timer. MTC is 0.15 / 1.5 um, so the timer arms about 10 ns after `en` or after the last clock edge. MDK is 1 um, which keeps the kick short.

The detector input pair is now MA (8 um, one finger) against MR (24 um in three 8 um fingers), both at 0.25 um, on a 2 / 0.5 um tail. The inverter after it is skewed low (PMOS 0.3 um, NMOS 1 um), because `det_out` tops out near 0.8 V and a balanced inverter switched only at the very top of that range. The DC trip (`pre_gate` at half the rail, scratch deck `build/scratch/g/det.sp`) is 0.233 V at typical and 0.280 V at slow_cold. The start-up bench now divides the LO by four through two `tspc_div2` stages, so that the timer sees the converter clock as in the macro.

Start-up bench, schematic, `vlo` from 0:

| figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| t_osc_ns | 9.55 | 16.6 | 16.0 | 7.26 |
| vlo_peak_v | 0.333 | 0.365 | 0.333 | 0.336 |
| drain_peak_v | 0.781 | 0.864 | 0.779 | 0.809 |
| vlo_end_v (70 to 80 ns) | 0.222 | 0.261 | 0.233 | 0.218 |
| i_vco_ma (70 to 80 ns) | 11.7 | 6.27 | 6.78 | 13.8 |

From a preset `vlo` (`--at vlo_init`, `en` at 0.1 ns):

| preset | corner | t_osc_ns | vlo_peak_v | drain_peak_v |
|---|---|---|---|---|
| 0.2 V | typical | 12.4 | 0.359 | 0.785 |
| 0.2 V | slow_cold | 16.6 | 0.366 | 0.863 |
| 0.3 V | typical | 13.6 | 0.309 | 0.774 |
| 0.3 V | slow_cold | 16.6 | 0.367 | 0.863 |

The VCO now starts and keeps running at every corner, with t_osc under 17 ns and the drain peak under 0.87 V. The precharge rule is still broken at slow_cold by about 35 mV, and at typical from a 0.2 V preset. The detector is the limit. With 20 to 60 uA in the tail, `det_out` lags the ramp by 50 to 70 mV of `vlo`, and the NAND and MPRE add about 0.5 ns at the 1.0 V rail. More tail current makes it faster but moves the trip, because the pair then leaves weak inversion and the width ratio offset grows with the current, which follows the rail. With a 4 / 0.5 um tail and a ratio of 2 the typical trip fell to 0.20 V while slow_cold still peaked at 0.362 V. A tail current that does not follow the rail, or a precharge that steps down to a weaker leg near the trip, is the next thing to try.

Without the converter, the precharge cycles around the trip and `vlo` sits near 0.22 to 0.26 V at the end of the run, where the running VCO draws 6 to 14 mA.

## Failures met, third pass

- **Kicks on a running tank.** The differentiated clock reached only 0.55 V at MDC (0.5 um), and the timer crept up by about 20 mV/ns between edges, so the kick fired every 20 to 25 ns while the VCO ran. Fixed by the larger MDC, CDC and RDC above.
- **Weaker precharge (80 ohm).** With the bias settled, the idle pair sinks 10 to 12 mA at any `vlo` above about 0.06 V, so an 80 ohm precharge stalled and `vlo` fell to 0.06 V. We went back to 40 ohm.
- **Single wide finger.** MR as one 24 um finger carried six times less current than MA (8 um) at 45 mV more gate drive, in a two-device check deck at typical. The same device as three 8 um fingers behaved as expected. This is probably why the weak-inversion pair of the second pass did not switch. Wide devices here should be drawn with fingers of about 8 um or less.
- **Starved tail.** A 1 / 2 um tail (about 8 uA) gave the right DC trip but a peak of 0.389 V at typical, because `det_out` slewed at about 0.3 V/ns.

### Coverage

C1 is now 27 x 27 um (it was 26.5 um), which moves code 31 down by about 17 MHz at fast_cold and code 0 down by about 28 MHz at slow_cold. The CA4 and CB4 lines are unchanged. Coverage bench, schematic:

| corner, `vlo` | f_low_ghz | f_high_ghz | pushing_mhz_per_v | C1 |
|---|---|---|---|---|
| fast_cold, 0.41 | 2.347 | 2.735 | 132 | 27 um |
| slow_cold, 0.33 | 2.170 | 2.572 | 100 | 27 um |
| typical, 0.33 | 2.269 | 2.673 | 141 | 26.5 um |
| typical, 0.41 | 2.276 | 2.684 | 112 | 26.5 um |
| slow_hot, 0.33 | 2.189 | 2.605 | 104 | 26.5 um |
| slow_hot, 0.41 | 2.193 | 2.613 | 84 | 26.5 um |
| slow_cold, 0.41 | 2.191 | 2.608 | 89 | 26.5 um |
| fast_cold, 0.33 | 2.355 | 2.750 | 151 | 26.5 um |

The rows with 26.5 um were run before the change and were not repeated. With the new bias, pushing at fast_cold and 0.33 V is 151 MHz/V, just over the 150 MHz/V budget.
