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

## Core, four-phase revision

The core now takes its gate bias from a reference loop, couples its gates more strongly, and biases its bank switches from a filtered copy of `vref_lo`. Port order is `vco_core lo_p lo_n band0 band1 band2 band3 band4 en vref vdd vss`, where `vref` is `vref_lo`.

| device | size | role |
|---|---|---|
| XM1, XM2 | 500 / 0.13 um, 64 fingers | Class-D pair |
| XCC1, XCC2 | cap_cmim 42 um square (2.6 pF) | gate coupling, share about 0.72 |
| XRG1, XRG2 | rppd 0.5 x 2.4 um (1.3 kohm) | gate feed |
| XMB, XCG | 10 / 0.13 um diode, 20 um square | gate bias diode at the pair length, decoupling |
| XMT, XMA1, XMA2, XMLA, XMLB, XCOTA | 4/1, 4/0.5, 1/1 um, 10 um square | reference amplifier, input at `vref_lo` |
| XMFO | 4 / 0.13 um | footer of the amplifier's mirror, open in power-down |
| XMPR, XRSET, XMPO | 32/0.5 um, rppd 2.1 kohm, 64/0.5 um | 164 uA through RSET, mirrored twice into XMB (about 330 uA) |
| XC1 | cap_cmim 23.4 um square | fixed tank capacitor, centres the band of the extracted core |
| XCAk, XCBk, XMSk | 7 um square per side, 36 um switch in 5 fingers, both times 2^k | bank bit k |
| XRAk, XRBk | rppd about 10 kohm | switch node bias from vbank |
| XRDk, XCDk | rppd about 5 kohm, 12 um square times 2^k | switch gate feed and AC ground |
| XRBF, XCBF | rppd about 2.1 kohm, 20 um square | vbank, a filtered copy of `vref` |

### Why

- **Swing at the slow corners (design review, case S2).** With the core fed from an ideal gate bias source (scratch deck, core, tank and LO buffer, `vlo` 0.37 V from a source, schematic), the smallest cycle at slow_hot, band 31 swung 2.25, 2.57, 2.66 and 2.47 times `vlo` at 0.5, 0.6, 0.7 and 0.8 V of gate bias, for 6.7, 8.4, 14.3 and 32 mA. Above about 0.7 V both devices conduct through the crossing and the swing falls. The optimum moves with the corner: about 0.60 V at typical and fast_cold, 0.65 V at slow_hot and 0.70 V at slow_cold.
- **Bias current that does not follow the rail.** The first-cut bias (rppd from the rail into the diode) gave 0.606 V at typical but only 0.622 V at slow_cold and 0.577 V at slow_hot, because its current falls by a third at the 1.0 V rail. A fixed current of 300 uA into the same diode gave 0.615, 0.687, 0.644 and 0.583 V at typical, slow_cold, slow_hot and fast_cold (operating point, schematic), which is the profile the swing asks for. The reference amplifier forces `vref_lo` across RSET, so the diode current depends only on `vref_lo` and the rppd corner (plus or minus 10 percent).
- **Coupling share.** Case S3 asked for a share near 0.5 with a run-level bias near V_on + k `vlo`. Simulation showed this to be wrong for this core: with the coupling capacitors at 24 um (share about 0.5), the best swing at slow_hot, band 31 over the whole bias sweep was 2.40; at 28 um (0.58) 2.53; at 42 um (0.72) 2.73 at 0.65 V. Because the swing peaks at 0.6 to 0.7 V, the bias never goes near V_on + k `vlo` (0.85 V), and the gate peaks at 1.24 V at slow_cold and 0.41 V (coverage bench, schematic). The gate bias is therefore not switched between an idle and a run level.
- **Gate feed.** 3 kohm gate resistors gave 0.03 more swing at slow_hot than 0.6 kohm, but the gates then took about 10 ns to follow the bias, and a kick at slow_hot found them 0.2 V low and failed (loop bench, schematic core, old converter). 1.3 kohm keeps most of the gain.
- **Bank bias (case S4).** The switch nodes go to `vbank` through 10 kohm in both states. With the nodes biased from `vlo` itself the pushing at slow_cold, band 31 reached 600 MHz/V, because the on-resistance of a switch biased from `vlo` moves with `vlo`. `vbank` is `vref_lo` through a 2.1 kohm and 0.6 pF filter, which draws no DC current from the reference. The first cut used 21 kohm; see "Wake drift at the slow corners" below.
- **Switch gates.** With the band pins driving the switch gates through 1 kohm, the gate of an on switch rode up with the tank's common mode to 1.35 V at 1.2 V (gate to bulk of XMS4), and the band moved by 3 percent with the driver's impedance. Each gate is now fed through about 5 kohm and held at AC ground by its own MIM capacitor (12 um square per unit), which keeps it at the pin's level.
- **Band centre.** With the bias and the bank fixed, the bank unit grew from 6 to 7 um and the switch from 13.5 to 36 um per unit, and C1 shrank from 27 to 20.5 um, to reach 2.60 GHz at slow_cold, code 0 and 2.38 GHz at fast_cold, code 31 before drawing. After the first layout, C1 went to 20 um to balance the two margins of the extracted core (see Layout), and after the second extraction to 23.4 um (see the closing pass).

### Figures

Coverage bench, schematic with the 30 fF wire estimates and C1 20.5 um, before the layout (`signoff sim` of the coverage bench through a scratch configuration that lists the schematic core):

| corner, `vlo` | f_low_ghz | f_high_ghz | pushing_mhz_per_v | stress_v | set by |
|---|---|---|---|---|---|
| typical, 0.33 | 2.2548 | 2.7731 | 111 | 1.221 | XMS4 gate-bulk |
| typical, 0.41 | 2.2610 | 2.7832 | 144 | 1.226 | XMS4 gate-bulk |
| slow_cold, 0.33 | 2.1966 | 2.7144 | 155 | 1.141 | XM1 gate-source |
| slow_cold, 0.41 | 2.2086 | 2.7269 | 158 | 1.249 | XM1 gate-source |
| slow_hot, 0.33 | 2.1922 | 2.7251 | 107 | 1.091 | XM1 gate-source |
| slow_hot, 0.41 | 2.1999 | 2.7347 | 132 | 1.204 | XM1 gate-source |
| fast_cold, 0.33 | 2.3303 | 2.8251 | 114 | 1.224 | XMS4 gate-bulk |
| fast_cold, 0.41 | 2.3370 | 2.8355 | 153 | 1.230 | XMS4 gate-bulk |

Both pre-layout targets are met (2.7144 GHz against 2.60 GHz, 2.3370 GHz against 2.38 GHz). Pushing reaches 158 MHz/V at slow_cold, above the 150 MHz/V budget. It comes mostly from the high end of the band, where the pair's drain junctions dominate the tank capacitance, and its effect on the spurs is small: 150 MHz/V on 1 mV of ripple at 550 MHz gives a phase sideband near -77 dBc.

The core bias bench (`benches/core_bias.sp`, extracted core, `signoff sim signoff/agrilo.toml core_bias` at the four corners) shows the reference loop with no peaking from `vref_lo` to the loop's sense node (0 dB, bandwidth 57 to 169 MHz), a 10 mV reference step settling with 0.3 to 0.4 percent overshoot, and the gate bias within 2 percent of its final value 21 to 37 ns after `en`. The bias draws 432 to 588 uA from the rail.

The phase-noise estimate (`benches/pn.sp`, extracted core, band 31, 0.37 V, same run) is -129.4, -129.7, -128.0 and -130.1 dBc/Hz at typical, slow_cold, slow_hot and fast_cold. The switches' excess noise now comes from .noise of a pair device biased at the measured gate peak with its drain near 0 V: its noise voltage, which is in series with the tank while the device conducts, gives a noise factor of 1.25 to 1.37 against the tank's series loss, where the first cut assumed 2. It is an estimate, not a periodic noise analysis.

### Failures met, core

- **A share of 0.5 lost swing.** See above. The case is entered as wrong in the design review.
- **Bias from the rail.** See above; the slow corners got 0.04 V less bias than they needed.
- **Pushing from the bank bias.** 600 MHz/V at slow_cold, band 31 with the switch nodes biased from `vlo`. Fixed by `vbank`.
- **Switch gates above the rail.** 1.35 V gate to bulk at typical and fast_cold. Fixed by the gate filters.
- **Slow gates.** A kick at slow_hot failed with the 3 kohm gate feed. Fixed by 1.3 kohm.
- **Bias bench read the wrong operating point.** The AC analysis of the first core bias bench showed a gain of 0.001 from the reference, because the operating point took `en` from its waveform at time zero, where it is low. `en` now has a DC value.
- **pn bench.** The second noise analysis, on the switch copy, did not converge after the transient until the transient's state was dropped with `reset`, and `alter` on the switch's gate source was lost by `reset`; the gate level is now an `alterparam`. A WHEN measure at the exact tank impedance peak found no crossing; the peak frequency is now the middle of the two crossings of 99.9 percent of it.

## Core, closing pass

Three changes came after the first layout: a shorter bank bias filter, a larger C1 and a footer in the bias amplifier. The figures below come from `signoff sim signoff/vco_core.toml coverage` on the extracted core of this pass (schematic `lo_buffer`), run on 2026-12-21 at the four corners.

| corner, `vlo` | f_low_ghz | f_high_ghz | pushing_mhz_per_v | stress_v |
|---|---|---|---|---|
| typical, 0.33 | 2.2023 | 2.6702 | 94 | 1.216 |
| typical, 0.41 | 2.2076 | 2.6785 | 115 | 1.219 |
| slow_cold, 0.33 | 2.1435 | 2.6068 | 139 | 1.170 |
| slow_cold, 0.41 | 2.1540 | 2.6166 | 124 | 1.283 |
| slow_hot, 0.33 | 2.1352 | 2.6117 | 93 | 1.120 |
| slow_hot, 0.41 | 2.1423 | 2.6196 | 104 | 1.237 |
| fast_cold, 0.33 | 2.2818 | 2.7329 | 96 | 1.218 |
| fast_cold, 0.41 | 2.2875 | 2.7417 | 126 | 1.222 |

Code 31 reaches at most 2.2875 GHz (72 MHz under the row) and code 0 at least 2.6068 GHz (87 MHz over it). Pushing stays under 150 MHz/V at every corner, and the highest stress is 1.283 V.

### Wake drift at the slow corners

In the first loop runs on the extracted core, the wake at slow_cold and slow_hot, band 31, took 229 and 218 ns. The LO frequency fell by about 100 MHz over 250 ns after the precharge. The precharge steps the tank's common mode, which reaches the switch nodes through the bank capacitors, and those nodes returned to `vbank` through RBF (21 kohm) against about 5 pF of bank and filter capacitance, a time constant near 100 ns. While the frequency drifted, the VCO current and with it `vlo` drifted too, and the counter kept stepping. With RBF at 2.1 kohm the time constant is about 10 ns: the wake took 169 ns at slow_cold and 133 ns at slow_hot, band 31 (scratch loop runs on the extracted core, C1 20 um, RBF 2.1 kohm with a 40 um CBF, with the tracking rule of the DCM loop notes). RBF still keeps the reference's source away from the switch nodes, with its pole near 15 MHz.

### Band centre after the second extraction

The core was extracted again in this pass, and with the same script and C1 (20 um) code 31 reached 2.3788 GHz at fast_cold and 0.41 V, over the 2.36 GHz row, and code 0 2.776 GHz at slow_cold and 0.33 V. On the schematic the same bench gave 2.755 GHz at slow_cold, code 0 (`signoff sim signoff/vco_core.toml coverage --schematic`), so the extracted core now runs about 1 percent above its schematic, where the first layout pass had found it 2.6 to 5.9 percent below. The extracted transistors carry `pre_layout=0`, which drops the model's own estimate of the overlap capacitance that the extraction replaces; the wiring capacitance is the same as before (lo_p 179 fF, lo_n 182 fF). We have not found what differed in the first pass's build, and the shift table under Layout is kept as that pass's record. C1 went from 20 to 21.6 um (f_low 2.3363 GHz at fast_cold, margins 24 and 176 MHz) and then to 23.4 um, which balances the two margins.

### Failures met, closing pass

- **Power-down current.** The pdown bench with the ring preset (`make pdown-presets`, fast_cold at 85 C) read 787 uA in all four ring states. Splitting the rail per block in a scratch copy of the deck showed 721 uA in the LO buffer and 60 uA in the core. In the buffer, both first stages rest high with `en` low, so both second-stage outputs rest low and the weak cross-coupled inverters each fight the other side's second stage. In the core, MOFF pulls the amplifier output to the rail, and current then flowed back through MA1 into the tail and through MA2 into the mirror diode. The buffer now has PMOS headers on the cross-coupled pair, switched by a local `en_b`, and the core has a footer under the mirror. The same bench then read 6.52 uA (`signoff sim signoff/agrilo.toml pdown --corner fast_cold --at temp=85`, schematic cells, extracted core).
- **Shorter RBF on the layout.** Shortening RBF in place moved its `vref` end onto the `en` line, and LVS found `en` shorted to `vref` and `vss`. RBF now keeps its `vref` end where the long resistor had it, and the `vbank` line reaches its other end.
- **Footer gate on a drain drop.** The footer's gate drop first landed on the Metal2 drop of MPOa to `gate_bias`, and LVS found `en` shorted to `gate_bias`. It now steps 0.7 um to the left, clear of the vref via of MA1.

## Start-up and LO buffer, four-phase revision

### Start-up

The kick is allowed until the divider has run, and a kick that works is never repeated (design review, case S10):

- **Run flag.** `seen` is set when the divider's LO/16 clock first goes high after `en`, and `ran` when it is low again. Both latches are cleared while `en` is low. The first high phase of LO/16 follows the first edge of I, so a lone stray edge sets only `seen`, and `ran` needs the LO to have run for about nine cycles.
- **Timer.** The timer charges through XRT (rppd, about 23 kohm) into XCT (0.6 pF), so its wait scales with the rail and the first kick comes about 10 to 24 ns after `en`, once the core's gate bias has settled. XMTR opens the charge path once `ran` is set. XMDC holds the timer empty while `ran` is set, as a level. The timer is squared by two inverters before the kick NAND, because the NAND on the bare RC ramp gave a slow kick.
- **Kick latch.** `kicked` is set by each kick and holds the timer empty until `vlo` next falls under the detector's trip, so a failed kick is repeated after a whole timer period at the earliest.
- **Arm latch.** `armed`, set by the first kick and cleared while `en` is low, drives the LO buffer's `arm` input through `lo_arm`.
- The kick NAND takes `below_b`, a full logic level, in place of the detector output, which tops out near 0.8 V at the 1.0 V rail.

### LO buffer

The first stage is the AC-coupled self-biased inverter on each tank node, as before. Its output swings only about 0.2 to 0.7 V at the 1.0 V rail when the LO is small, so the second stage is an inverter with 6 um NMOS and PMOS on each side, and weak cross-coupled inverters between the two sides make them switch together at the crossing of `lo_p` and `lo_n`. A 3/2 um inverter restores the level, a NAND with `arm` holds the output low until the first kick, and a 12/6 um driver feeds the divider's ring. The lo_n side carries the same loads up to the restoring inverter. The cross-coupled pair draws from vdd through two PMOS headers (6 um), which a local inverter opens while `en` is low (see the closing pass). With half-sine drives on both tank nodes (scratch bench, the divider as load, schematic), the divider counts correctly from 0.55 V of drain peak at slow_cold and 0.45 V at slow_hot and typical.

### Failures met, start-up and LO buffer

- **Kicks on a running tank (case S10).** The first-landing loop run at slow_cold, band 31, repeated with the start-up nodes saved, showed the timer ramping to the kick level every 33 ns while the divider ran, because the differentiated clock reached only 0.4 V at the discharge device at the 1.0 V rail. Each kick pulled `vlo` down by 35 mV.
- **First kick before the bias.** A timer armed at `en` kicked at typical 3.8 ns after `en`, when the gates were at 0.35 V. The tank rang down and a second kick followed, which the bench counts as late. The timer now starts empty.
- **Weak kick at the 1.0 V rail.** With the detector output on the kick NAND, the kick reached 0.7 V at slow_hot and the kick latch did not set. The NAND now takes `below_b`.
- **Slow kick on the RC ramp.** At slow_cold the kick rose over 5 ns and ended before it reached the rail, because `vlo` fell under the trip first. The timer is now squared by two inverters.
- **Stray clock edge before the kick.** At `en` the first stage of the LO buffer drops from the rail to 0 V and recovers in about 4 ns, and its output then sat near mid-rail, so the divider took an edge before the first kick and that kick counted as late (typical). A skewed second stage and a delayed enable fixed the edge but slowed the clock so much that the ring stopped at slow_cold (loop bench, slow_cold, LO at 2.18 GHz and the converter clock at 304 MHz). Holding the gates low in power-down instead of the outputs high cost 105 uA in power-down through the feedback resistors. The buffer's output is now held low by `arm` until the first kick.
- **Ring clock too weak.** The ring carries about 25 um of gate on its clock, against 6 um for the old first divider stage. With a single inverter, and later a NAND straight into a 12 um driver, the clock reached only 0.4 to 0.6 V at slow_cold and the ring stopped. The taper above fixes it.
- **Clock stops during acquisition at slow_cold.** During the wake, `vlo` sags to about 0.2 V between precharge cycles and the drain peak to 0.45 V. With the first taper the divider stopped below 0.65 V of drain peak at slow_cold, so the counter decided only every 25 ns and the wake took 228 ns. The second-stage inverter and the cross-coupled pair bring that to 0.55 V.

## Layout

The core is drawn by the Magic script `layout/vco_core.tcl` (`make layout`, output in `build/layout/`). Every device comes from the kit's Magic generators, and the wiring is painted by hand. The cell is 162.6 x 235.8 um, and the lvs check gives an area of 38,341 um2 (closing pass, C1 23.4 um), of which about 12,500 um2 is MIM. `signoff run signoff/vco_core.toml` runs the kit's DRC deck, LVS against the schematic netlist, and the coverage bench on the extracted core with the schematic of `lo_buffer`.

![vco_core layout](../plots/vco_core_layout.png)

### Floorplan

- The centre line carries, from the bottom, C1, RG2, the pair, RG1, the gate bias, the bank switches, the switch gate filters and RD.
- CC2 and CC1 sit at the two ends of the pair row, so that lo_p leaves the row to the left and lo_n to the right on short straps.
- Each half of the bank is a grid of four columns by nine rows of 7 um units. The rows hold, from the top, bit 0, bit 1, bit 2, bit 3 twice and bit 4 four times, and each row has its own slice of its bit's switch (5, 10 or 20 fingers) between the two halves. Every bit line therefore runs straight from its switch to its plates, and nothing crosses.
- RA and RB stand upright beside the switches, one per bit and side, and end on a vbank lane on each side.
- The top plates of each half are joined by a TopMetal1 mesh, which runs out to the tank pins at the left and right edges and down to the top plates of CC2 and CC1.
- The CD units share their vss bottom plates. Bit 4 sits to the left of a middle channel and bits 3 to 0 to the right, and each bit's top plates reach its gate line in the channel. RD stand above the channel, under the band pins.
- The bias has an NMOS row and a PMOS row with eight Metal3 tracks between them, CG and CBF beside them, and COTA and RBF above.

| port | layer | place |
|---|---|---|
| lo_p, lo_n | TopMetal1 | left and right edges, at the middle of the bank |
| band0 to band4 | Metal1 | top edge, middle |
| en, vref, vdd, vss (two pins) | Metal4 | top edge, beside the band pins |

### Matching

- The pair is one 130-finger device. Units of two fingers around a shared drain alternate between M1 and M2, and the end fingers are dummies with gate, source and drain on vss. The drain bands (lo_p above the vss band, lo_n below) and the gate lines (gate_p above, gate_n below) make the row point-symmetric: half a turn about its centre maps M1 onto M2.
- RG1 and RG2 stand on the centre line above and below the pair, half a turn apart like the pair. gate_bias reaches RG2 on a Metal4 spine across the middle of the row, which couples equally to both sides.
- CC1 and CC2, the two halves of the bank, RA and RB, and the tank straps are mirror images about the centre line.
- Extracted wiring capacitance: lo_p 179.4 fF and lo_n 182.7 fF, gate_p 79.5 fF and gate_n 79.4 fF. The 3.3 fF difference on the tank nodes is the bottom plate of C1, which is on lo_n.

### Frequency shift after extraction

This is the record of the first layout pass, with C1 20.5 um. The second extraction did not reproduce it (see "Band centre after the second extraction" above).

The schematic figures come from `signoff sim signoff/agrilo.toml coverage` (schematic netlist with the 30 fF wire estimates CW1 and CW2). The extracted figures come from `signoff run signoff/vco_core.toml` (extracted core, schematic `lo_buffer`). The schematic is the one with the reference-loop bias and the filtered switch gates.

| corner, vlo | f_low schematic | f_low extracted | shift | f_high schematic | f_high extracted | shift |
|---|---|---|---|---|---|---|
| typical, 0.33 | 2.2549 | 2.1956 | -2.6% | 2.7734 | 2.6186 | -5.6% |
| typical, 0.41 | 2.2612 | 2.2004 | -2.7% | 2.7834 | 2.6242 | -5.7% |
| slow_cold, 0.33 | 2.1967 | 2.1389 | -2.6% | 2.7145 | 2.5626 | -5.6% |
| slow_cold, 0.41 | 2.2086 | 2.1489 | -2.7% | 2.7270 | 2.5708 | -5.7% |
| slow_hot, 0.33 | 2.1923 | 2.1328 | -2.7% | 2.7252 | 2.5688 | -5.7% |
| slow_hot, 0.41 | 2.2000 | 2.1391 | -2.8% | 2.7348 | 2.5743 | -5.9% |
| fast_cold, 0.33 | 2.3305 | 2.2703 | -2.6% | 2.8254 | 2.6733 | -5.4% |
| fast_cold, 0.41 | 2.3371 | 2.2752 | -2.6% | 2.8357 | 2.6790 | -5.5% |

Both coverage rows hold on the extracted core: code 31 reaches at most 2.2752 GHz (fast_cold, 0.41 V, 85 MHz under the limit), and code 0 at least 2.5626 GHz (slow_cold, 0.33 V, 43 MHz over it). The shift is about twice the 1 to 3 percent that the plan assumed.

- Most of the tank wiring is inside the pair. The drain and source Metal1 stripes face each other over the full finger. In a Magic extraction of the first-cut pair row alone (500 um, 10 um fingers), the row gave 89 fF from each drain net to vss, and 73 fF of that came from the stripes. The device models do not include this capacitance.
- The top of the band moves about twice as far as the bottom, because the bank switches carry the same stripe coupling from sw_p to sw_n. An open bit thus stays partly in the tank. With contacts over the whole finger, sw_p4 to sw_n4 was 93 fF and f_high at typical and 0.33 V was 2.5883 GHz. With contacts over the middle half of each finger it is 52 fF, and f_high is 2.6148 GHz, while f_low does not move (both from `signoff sim signoff/vco_core.toml coverage --corner typical`, extracted, on the build with 6 um RG1 and RG2). The extra diffusion resistance at the uncontacted finger ends is estimated at under 2 percent of the switch on-resistance. The extraction is capacitance only, so no run shows it.
- The pair keeps full contacts, because its swing margin at the slow corners is thin (design review, case S2).
- The margins are unequal: 43 MHz at the top and 85 MHz at the bottom. A C1 of about 20 um square in place of 20.5 um would raise both ends by 0.7 to 1 percent and leave about 65 MHz at each end. This is an estimate from the extracted tank capacitance and has not been simulated.

### Failures met, layout

- **No resistors in the GDS.** Magic writes rppd without its EXTBlock layer (111/0), and without it LVS saw no resistors at all. The `layout` target now copies each rppd cell's pSD to EXTBlock after Magic has written the GDS.
- **gate_p shorted to vss.** The via stack that took the vss line down to the top side of the tap ring had a Metal2 pad that overlapped the gate_p line, which crosses the ring in Metal2. LVS reported one net too few. The vss line now lands on the bias tap rail.
- **First DRC pass.** There were tap contacts wider than their diffusion (a helper that did not sort reversed corners), unused gate pads of the pair under the Metal1 minimum area, via ends without enough Metal2 or Metal3, and TopMetal1 notches beside via stacks. Each helper now draws its own enclosures, and the unused pads are joined into bars.
- **Integer division in Tcl.** With the 7 um bank unit and the 1 um bias devices, `$w/2` truncated to an integer. In the first build of the new bias this put the gate stubs of MPD and MLA 0.5 um below their pads, on their source stripes, and shorted en_b and ota_mir to vss. The sizes are now written as decimals.
- **Shift larger than planned.** The first-cut core (diode gate bias, 6 um units) shifted by -2.5 percent at code 31 and -4.3 percent at code 0 at every corner. This was its layout against its schematic with the wire estimates, on the coverage bench of that time. Code 0 fell to 2.4638 GHz at slow_cold and 0.33 V, under the 2.52 GHz row. The present schematic starts higher, and the switch contacts recover 1 percent at the top of the band.

### Open items, layout

- The cell is about 40 percent empty. Its width is set by the 42 um coupling capacitors at the ends of the 70 um pair row, and its height by the gate filter units (4,460 um2 of MIM). A two-row pair with the coupling capacitors above its ends would save about a quarter of the area. We have not drawn it.
- The extraction is capacitance only. The resistance of the pair bands (Metal2 and Metal3, 70 um long) and of the tank straps is not in any run.
- The pair fingers are drawn 7.81 um wide, because 500/64 um is off the 5 nm grid. LVS accepts the 0.03 percent difference.
- The coverage rows of `signoff/vco_core.toml` were judged on the schematic only until `lo_buffer` was drawn (next section).

## LO buffer layout

`layout/lo_buffer.tcl` draws the buffer as one NMOS row on the vss rail and one PMOS row under the vdd rail, with seven Metal3 tracks between them. The lo_p half lies on the right and the lo_n half mirrors it, with the same device order and the same track for each mirrored net (gate, amp, the cross-coupled pair's outputs, the restored outputs and the header nodes). The en inverter and the footer, split into two mirrored halves, sit on the centre line. The NAND with `arm` and the output inverter exist only in the lo_p half, and the 5 um dummy load CDR stands in their place in the lo_n half. `clk_raw` and `clk_dummy` change tracks at the centre, so each half carries its own pair output on the same track. Each coupling capacitor sits at its outer edge under its tank pin (TopMetal1), with its 38 um feedback resistor drawn as four 9.5 um segments in series beside it. The cross-coupled PMOS devices have their bodies on the header nodes, so each sits in its own n-well island, 1.85 um from the vdd wells (NW.b1). The helper procedures that both layout scripts use are in `layout/draw.tcl`. The schematic's six wire estimates (2 and 3 fF) left the schematic with the layout, and both configurations now simulate the extracted buffer with its fingers merged (`build/extracted/lo_buffer_merged.spice`).

The cell is 66.4 x 15.4 um (1,022.6 um2 from the lvs check). `signoff run signoff/vco_core.toml` gives zero DRC errors and an LVS match for both cells, and the coverage rows are met on the extracted core with the extracted buffer at every corner: code 31 reaches at most 2.2876 GHz (fast_cold, 0.41 V), code 0 at least 2.6064 GHz (slow_cold, 0.33 V). These figures come from a scratch run before the final CI run, which gave the same figures and ended SIGNOFF PASS vco_core (commit "Logic: ready and alarm outputs on the macro's ports...").

Each extracted figure below is the sum of the capacitors on that net in `build/extracted/lo_buffer.spice`, which `make extract` writes from the final layout before the fingers are merged.

| net | extracted (fF) | mirrored net | extracted (fF) | schematic estimate (fF) |
|---|---|---|---|---|
| gate_p | 5.69 | gate_n | 5.67 | 2 |
| amp_p | 5.83 | amp_n | 5.90 | 2 |
| clk_raw | 8.31 | clk_dummy | 8.64 | 3 |
| clk_rest | 3.90 | dummy_rest | 3.81 | none |
| clk_n | 6.41 | clk | 4.56 | none |

The extracted wiring is about 38 fF more than the estimates, of which about 2 fF on each gate node is the coupling capacitor's Metal5 bottom plate. The active power row had 64 uW of margin, so the power bench was run with the extracted buffer before it was taken: 9.904 mW at typical against 9.936 mW with the schematic buffer (`signoff sim signoff/agrilo.toml power --corner typical --samples 0` in a scratch copy of the previous revision with the buffer's layout key added, extracted without merged fingers). The power fell by 32 uW. The extracted devices carry `pre_layout=0`, which drops the model's own estimate of the overlap capacitance, as in the core, but we have not split the difference into its causes. The final CI run, with the extracted buffer and the ready and alarm buffers, read 9.829 mW.

### Failures met, LO buffer layout

- **Coupling between the straps.** The first pass carried 60.7 fF on the listed nets. Moving the gate straps 0.9 um from the drain straps, narrowing the tracks to 0.2 um and keeping the gate and amp tracks apart brought it to 58.7 fF (counted net by net, so the 6.1 fF between listed nets counts twice).
