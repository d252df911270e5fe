# Macro integration notes

These are the failures met while putting the blocks together into the macro and its loop bench, with cause and fix. Figures come from loop bench runs at the corner named, on the netlists of their time, with the core extracted once it was drawn.

## Logic co-simulation

- **Bit order of d_cosim vectors.** The first wrapper took the first pin of the SPICE input vector as bit 0, and the counter never left reset. A test module that echoed its inputs showed that d_cosim maps the first pin of each vector to the top bit, as a Verilog concatenation does. The wrapper now declares `{en, rst_n, clk, below, above}` and `{mod_en[4:0], pre_en, ready, alarm}`, and the macro lists its pins in that order.
- **Two counts per clock edge.** With `in_low = 0.5` and `in_high = 0.7` on the input bridge, the clock passed through the unknown state on each edge, and Verilog counts 0 to x and x to 1 as two rising edges. The counter stepped by 4 in place of 2. Both bridge thresholds are now half the rail.
- **1 ns output delay.** d_cosim delays its outputs by 1 ns unless told otherwise. The model now sets `delay=10p`.

## Simulation time

- **Loop run too slow.** With gear integration at reltol 1e-4 and a 4 ps step limit, 80 ns of the macro took 8.6 CPU-minutes (38,000 time points, 3 iterations each, about 4 ms of device evaluation per iteration for about 400 PSP transistors). Trapezoidal integration at reltol 1e-3 with KLU and a 10 ps limit took 2.3 minutes for the same 80 ns, and moved the LO by 0.1 percent and the settled code not at all.
- **Operating point at -20 C.** With KLU, the operating point failed at slow_cold and fast_cold with a singular matrix. A 10 Gohm shunt on every node (`rshunt=1e10`) fixes it.

## Simulation time, four phases

With four phases the converter carries twice the cells and drivers of the two-phase design, and the loop benches now simulate the extracted core with its 361 wiring capacitors. The macro holds 680 PSP transistors, 400 of them in the converter. A loop run took 19 to 34 CPU-minutes on the first extracted core, 35 to 45 CPU-minutes in the scratch runs of the closing pass, and 25 to 48 minutes in the CI run of that pass (trapezoidal rule, reltol 1e-3, KLU, 10 ps step limit). That CI run took 119 minutes, and the same commit did not finish within the 120 minutes of the landing CI.

- **Profile.** About 80 percent of a run is the evaluation of the PSP model (`perf record` on a running loop run: 62 percent in psp103.osdi, 17 percent in libm). On a 60 ns piece of the loop run at typical, ngspice took 36,300 Newton iterations for 8,300 accepted and 2,600 rejected time points, at about 6.3 ms of device loading per iteration.
- **XSPICE lowers the truncation tolerance.** ngspice prints "Reducing trtol to 1 for xspice 'A' devices": with the logic's bridges and d_cosim in the circuit, it sets trtol from 7 to 1 for the whole circuit, whatever `.option trtol` says. That is why looser trtol settings in the first profile gave no gain. The control variable `xtrtol` sets it back. With `set xtrtol=7` the same 60 ns took 6,063 time points with 7 rejected and 21,300 iterations, 40 percent fewer.
- **Iterations per time point.** With trtol at 7 the run sits at its step limit, at about 3.9 Newton iterations a point. reltol 2e-3 took 1 percent fewer iterations (run R2X7 below), and looser abstol and vntol 2 percent, so reltol stays at 1e-3. A short run with the logic's output bridges held as fixed sources took 2.1 iterations a point, but the circuit then ran without precharge and code steps, and a bridge with 1 ps edges or with 1 kohm in series took as many iterations as the plain one, so the cause is not found.

### Error budget

The fine reference run is on the final design: trapezoidal rule, reltol 1e-4, 2 ps step limit, typical, band 0, as the loop bench at 406 ns (scratch deck from `signoff sim signoff/agrilo.toml loop --corner typical --at band=0`, 4,640 CPU-seconds, 203,000 time points). Every run below is the same deck with the settings named, read by the loop bench's reader with the 215 ns wake span. CPU seconds come from runs that shared the eight cores with three to seven others, so they compare only roughly; the iterations compare exactly.

| run | settings | iterations | time points (rejected) | CPU s | f_lo (GHz) | spur 610 (dBc) | spur 1220 (dBc) | drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| FINE | reltol 1e-4, 2 ps, trtol 1 | 606,000 | 203,326 (532) | 4,639 | 2.67732 | -57.70 | -84.94 | 1.2844 |
| B0 | reltol 1e-3, 10 ps, trtol 1 (closing pass) | 279,868 | 56,671 (21,306) | 1,849 | 2.67240 (-0.18 %) | -59.33 (-1.64 dB) | -78.26 (+6.68 dB) | 1.2839 |
| R2 | reltol 2e-3, 10 ps, trtol 1 | 207,993 | 46,441 (9,686) | 1,410 | 2.67068 (-0.25 %) | -59.44 (-1.74 dB) | -77.07 (+7.87 dB) | 1.2832 |
| X3 | reltol 1e-3, 10 ps, xtrtol 3 | 182,526 | 42,684 (4,624) | 1,582 | 2.66971 (-0.28 %) | -57.89 (-0.19 dB) | -82.44 (+2.50 dB) | 1.2809 |
| X7 | reltol 1e-3, 10 ps, xtrtol 7 | 161,245 | 40,673 (7) | 1,008 | 2.66918 (-0.30 %) | -57.81 (-0.12 dB) | -85.07 (-0.13 dB) | 1.2834 |
| R2X7 | reltol 2e-3, 10 ps, xtrtol 7 | 159,176 | 40,661 (2) | 1,259 | 2.66918 (-0.30 %) | -57.81 (-0.11 dB) | -85.05 (-0.10 dB) | 1.2823 |
| X7S8 | reltol 1e-3, 8 ps, xtrtol 7 (taken) | 195,515 | 50,804 (0) | 1,713 | 2.67222 (-0.19 %) | -57.77 (-0.07 dB) | -85.02 (-0.08 dB) | 1.2816 |
| X7S20 | reltol 1e-3, 20 ps, xtrtol 7 | 123,007 | 23,312 (5,013) | 740 | 2.64956 (-1.04 %) | -58.37 (-0.68 dB) | -65.97 (+19.0 dB) | 1.2754 |

The budget allows 0.2 percent on the LO and 0.5 dB on each sideband. With trtol at 1 the step control itself moves both sidebands by more than the budget, which is the 5.6 dB miss of the 1.22 GHz sideband recorded in the closing pass. With trtol at 7 the step sits at its limit, both sidebands stay within 0.2 dB, and the LO falls with the square of the step, as the trapezoidal rule's phase error does: -0.30 percent at 10 ps and -0.19 percent at 8 ps. The benches that run the whole macro (loop, rewake, power and band step) take X7S8: trapezoidal rule, reltol 1e-3, KLU, `set xtrtol=7` and an 8 ps step limit. The wake span of the loop and rewake benches is 215 ns in place of 250 ns: a wake that has not settled by 202.5 ns reads as 215 ns, over the 200 ns row, so nothing longer is needed, and the loop run is 371 ns in place of 406 ns. The power bench averages from 220 to 250 ns.

In the final CI run with these settings (commit "Long benches at ngspice's default truncation tolerance..."), a loop run took 22 to 26 minutes with eight runs sharing the eight cores, against 25 to 48 minutes before, the power run 15 and the rewake runs 19 and 22, and the whole of CI 77 minutes against 119. The targets of about 10 CPU-minutes a run and 60 minutes for CI are still missed and stand in `signoff/pending`.

## Runs outside CI

Each is a make target, and each ran on the final design (schematic cells, extracted core with C1 at 23.4 um) on 2026-12-21 unless stated.

- **Comparator clock delayed (`make delayed-clock`, case DR5).** Two inverters in the comparators' clock (about 200 ps) on a patched copy. At typical, band 0, `vlo_max_v` read 0.36963 V against 0.36966 V undelayed, and at band 31 0.38985 V against 0.38985 V; `works` stayed 1 in both (loop bench, the undelayed runs from `signoff sim signoff/agrilo.toml loop --corner typical --samples 0`).
- **Power-down with the ring preset (`make pdown-presets`, case S6).** 6.50 to 6.52 uA at fast_cold and 85 C in all four ring states. The first run of this target, before the power-down fixes in the VCO notes, read 787 uA in every state.
- **Range crossings (`make crossings`).** The shortest bench of each block at slow_cold, at ff, 1.0 V and 85 C with bcs passives (`fast_hot_low`), at ss with bcs passives (`slow_cold_bcs`) and at ff with wcs passives (`fast_cold_wcs`), with the rows that read those benches:

| bench | slow_cold | fast_hot_low | slow_cold_bcs | fast_cold_wcs |
|---|---|---|---|---|
| coverage, f_low / f_high (GHz) | 2.154 / 2.607 | 2.293 / 2.743 | 2.316 / 2.739 | 2.127 / 2.600 |
| coverage, stress_v (V) | 1.283 | 1.147 | 1.286 | 1.218 |
| divider, iq_error_ps | 5.92 | 5.01 | 5.92 | 2.98 |
| core_bias, peaking (dB) / settling (ns) | 0 / 34.6 | 0 / 26.3 | 0 / 28.0 | 0 / 28.3 |
| converter, rout (ohm) / dead time (ps) | 11.38 / 66.0 | 7.80 / 29.3 | 11.70 / 45.3 | 5.63 / 57.3 |
| converter, 2 f_sw / 4 f_sw ripple (mV) | 0.57 / 0.99 | 0.44 / 1.26 | 0.63 / 1.13 | 0.32 / 1.76 |
| startup, t_osc_ns | 25.8 | 14.7 | 20.6 | 15.7 |

  Every row holds at the crossings. Two findings stand in `signoff/pending`. The converter's dead time falls to 29.3 ps at `fast_hot_low`, under the plan's 40 to 80 ps, because the rppd of the delay is at its low end there and the devices are fast, and the converter still regulates. The comparator bench's rising decision at 1 mV over the trip finds no event at every corner, typical included, which is the kickback shift already recorded in the control notes. The start-up bench, which has no converter and no divider, lets the precharge cycle and shows `vlo` peaks of 0.40 to 0.47 V; no row reads it, and the loop bench's `drain_peak` and supply rows hold the macro.
- **Band changes (`make band-steps`, case DR10).** Both at typical. One LSB while running, from band 15 to 16 at 256 ns, the step at which every bank bit changes: the LO moved from 2.414 to 2.399 GHz, the code from 6 to 7, and `vlo` left the window for 30.8 ns, down to 0.325 V and up to 0.393 V. A jump from band 0 to 31 while `en` was low (low from 105 to 155 ns, band moved at 120 ns): the second wake settled at code 8 and 2.207 GHz, `vlo` was outside the window until 75.5 ns after the band move (40 ns after `en`), and it peaked at 0.416 V during that wake, with the drains at 1.135 V. The first run of both cases ended at the band move, because the bench's stop point was still set when the run resumed. The bench now clears it, and its reader rejects a record that ends within 90 ns of the move.
- **Mismatch at the corners (`make mismatch-corners`).** A first run of `make mismatch-corners` at nice 19 beside the final CI run got too little of the machine, and its first eight loop runs were stopped by the bench's 60-minute limit; a second run started in the last minutes of CI. The second run finished on 2026-12-21 (24 loop runs, the nominal run and 5 samples at both band ends at slow_cold and fast_cold, on commit "Long benches at ngspice's default truncation tolerance..."; extracted core, schematic cells). Every sample meets every row that the loop bench feeds (supply window, wake, both spurs, drain peak, code changes, late kicks, works). By corner and band, over the 5 samples: slow_cold, band 0 (5 samples): vlo 0.3782 to 0.3944 V, wake at most 72.5 ns, spur 610 at most -53.7 dBc and spur 1220 at most -73.8 dBc, drains at most 1.102 V, code 18/20, 0 code changes, works 1; slow_cold, band 31 (5 samples): vlo 0.3659 to 0.3815 V, wake at most 156.2 ns, spur 610 at most -47.5 dBc and spur 1220 at most -68.6 dBc, drains at most 1.032 V, code 24, 0 code changes, works 1; fast_cold, band 0 (5 samples): vlo 0.3622 to 0.3841 V, wake at most 96.9 ns, spur 610 at most -56.0 dBc and spur 1220 at most -73.2 dBc, drains at most 1.265 V, code 5, 0 code changes, works 1; fast_cold, band 31 (5 samples): vlo 0.3570 to 0.3791 V, wake at most 44.3 ns, spur 610 at most -53.9 dBc and spur 1220 at most -70.0 dBc, drains at most 1.166 V, code 7, 0 code changes, works 1. The nominal runs gave the same figures as the final CI run. The 610 MHz stretch row (-55 dBc) is missed at slow_cold, band 31, as in CI.

- **Band sweep (`make band-sweep`, case R2).** All 32 band codes at fast_cold with the window narrowed by 4.2 mV at each reference, to 0.3492 to 0.3908 V. The sweep ran on 2026-12-21 from 18:20 to 20:33 on commit "Wake-span test checks the reported figure..." (extracted core, schematic cells including the LO buffer with its wire estimates), eight runs at a time, some beside scratch runs. Every row that the loop bench feeds is met at every band except `loop_stability`: at bands 8, 9 and 10 the code changes twice in the 150 ns record. The supply stays between 0.3369 and 0.3925 V, the wake takes at most 85.8 ns, the spurs are at most -55.1 and -82.7 dBc, the drains peak at most at 1.262 V and `works` is 1 at every band.

| band | wake-up (ns) | vlo min / max (V) | code | code changes | spur 610 / 1220 (dBc) | drain peak (V) | swing / vlo | works |
|---|---|---|---|---|---|---|---|---|
| 0 | 84.6 | 0.3715 / 0.3789 | 5 | 0 | -57.1 / -84.3 | 1.262 | 2.80 | 1 |
| 1 | 85.8 | 0.3696 / 0.3771 | 5 | 0 | -57.0 / -84.3 | 1.258 | 2.80 | 1 |
| 2 | 79.6 | 0.3657 / 0.3735 | 5 | 0 | -56.9 / -84.2 | 1.251 | 2.80 | 1 |
| 3 | 56.7 | 0.3638 / 0.3716 | 5 | 0 | -56.9 / -84.1 | 1.248 | 2.80 | 1 |
| 4 | 57.4 | 0.3576 / 0.3656 | 5 | 0 | -56.8 / -83.9 | 1.238 | 2.79 | 1 |
| 5 | 57.3 | 0.3555 / 0.3638 | 5 | 0 | -56.8 / -83.8 | 1.235 | 2.79 | 1 |
| 6 | 57.6 | 0.3514 / 0.3599 | 5 | 0 | -56.7 / -83.6 | 1.228 | 2.79 | 1 |
| 7 | 57.9 | 0.3491 / 0.3580 | 5 | 0 | -56.8 / -83.6 | 1.225 | 2.79 | 1 |
| 8 | 59.0 | 0.3398 / 0.3925 | 5 | 2 | -57.1 / -83.1 | 1.211 | 2.68 | 1 |
| 9 | 47.7 | 0.3387 / 0.3921 | 5 | 2 | -56.9 / -83.2 | 1.207 | 2.66 | 1 |
| 10 | 46.7 | 0.3369 / 0.3909 | 5 | 2 | -57.5 / -83.8 | 1.200 | 2.60 | 1 |
| 11 | 40.3 | 0.3797 / 0.3902 | 6 | 0 | -57.7 / -84.3 | 1.198 | 2.78 | 1 |
| 12 | 39.9 | 0.3755 / 0.3861 | 6 | 0 | -57.6 / -83.8 | 1.188 | 2.78 | 1 |
| 13 | 39.9 | 0.3741 / 0.3848 | 6 | 0 | -57.7 / -83.7 | 1.185 | 2.78 | 1 |
| 14 | 34.9 | 0.3713 / 0.3821 | 6 | 0 | -57.6 / -83.5 | 1.179 | 2.77 | 1 |
| 15 | 65.9 | 0.3698 / 0.3808 | 6 | 0 | -57.6 / -83.5 | 1.250 | 2.77 | 1 |
| 16 | 59.8 | 0.3623 / 0.3733 | 6 | 0 | -57.2 / -83.0 | 1.233 | 2.76 | 1 |
| 17 | 59.6 | 0.3608 / 0.3719 | 6 | 0 | -57.2 / -83.0 | 1.230 | 2.76 | 1 |
| 18 | 58.3 | 0.3579 / 0.3690 | 6 | 0 | -57.1 / -82.9 | 1.223 | 2.76 | 1 |
| 19 | 57.3 | 0.3565 / 0.3676 | 6 | 0 | -56.9 / -82.9 | 1.220 | 2.76 | 1 |
| 20 | 58.0 | 0.3517 / 0.3628 | 6 | 0 | -56.6 / -82.7 | 1.212 | 2.75 | 1 |
| 21 | 57.4 | 0.3502 / 0.3613 | 6 | 0 | -56.5 / -82.7 | 1.210 | 2.75 | 1 |
| 22 | 58.1 | 0.3472 / 0.3582 | 6 | 0 | -56.3 / -82.7 | 1.203 | 2.75 | 1 |
| 23 | 58.3 | 0.3458 / 0.3567 | 6 | 0 | -56.2 / -82.7 | 1.200 | 2.75 | 1 |
| 24 | 60.7 | 0.3390 / 0.3499 | 6 | 0 | -55.8 / -82.8 | 1.188 | 2.74 | 1 |
| 25 | 55.5 | 0.3747 / 0.3867 | 7 | 0 | -56.4 / -83.5 | 1.187 | 2.74 | 1 |
| 26 | 48.9 | 0.3735 / 0.3843 | 7 | 0 | -56.2 / -83.4 | 1.181 | 2.74 | 1 |
| 27 | 48.6 | 0.3725 / 0.3832 | 7 | 0 | -56.0 / -83.5 | 1.178 | 2.74 | 1 |
| 28 | 45.4 | 0.3691 / 0.3796 | 7 | 0 | -55.7 / -83.3 | 1.170 | 2.74 | 1 |
| 29 | 44.3 | 0.3680 / 0.3785 | 7 | 0 | -55.5 / -83.4 | 1.166 | 2.74 | 1 |
| 30 | 44.4 | 0.3658 / 0.3761 | 7 | 0 | -55.3 / -83.4 | 1.162 | 2.73 | 1 |
| 31 | 44.2 | 0.3647 / 0.3749 | 7 | 0 | -55.1 / -83.4 | 1.160 | 2.73 | 1 |

  The waveforms of band 8, read at each comparator edge, show why. The precharge is released at 44 ns and the code comes down to 5 by 56 ns. With code 5 the mean of `vlo` settles near 0.345 V, and `below` first fires at 235 ns, when that mean has fallen to 0.3447 V. Code 6 lifts `vlo` at once, and `above` fires at 275 ns with the mean at 0.3868 V and still rising, so the code returns to 5. Measured on the mean of `vlo`, both comparators thus trip about 4 to 4.5 mV under their references at this corner, and the half-LSB step between codes 5 and 6 (at least 42 mV at bands 8 to 10) is wider than the window narrowed by the offsets, so no code lands inside it and the code toggles with a period of some hundreds of nanoseconds. The toggle rate is too low for the 610 MHz and 1.22 GHz readings, and its own sidebands are not measured. At band 24 code 6 settles with `vlo` between 0.3390 and 0.3499 V (mean 0.3443 V), under the narrowed lower reference, without a code change in the record, for the same reason. A finer step at the low codes of the fast corner (a quarter-LSB module, or a weaker half-LSB module) would be needed; it is not designed. The miss stands in `signoff/pending`.

## LO buffer

- **Divider stalls at slow_hot.** At slow_hot, band 31, the LO started with about 0.85 V of drain swing while `vlo` sat near 0.29 V, but the plain inverter on `lo_p` gave a clock that reached only 0.28 V at its low end, and the TSPC chain passed about one edge in eight. The converter then barely ran and `vlo` never reached the window. The buffer is now AC-coupled through 150 fF and self-biased at its threshold by a 20 kohm rppd, with a second inverter to square the edges and an enable that holds both stages low in power-down. It divides correctly from 0.6 V of swing at slow_hot to 1.3 V at fast_cold.

## DCM loop

- **Acquisition overshoot.** With decisions taken one clock late and a whole LSB step at every clock, the counter overshot by two LSB after a wake at typical, band 0, and `vlo` peaked at 0.45 V (drains 1.27 V). The counter now takes the comparator decision on the falling clock edge, half a period after the decision.
- **Slow return after overshoot.** With a step at most every second clock in tracking, the return from the overshoot took about 50 ns. With half-LSB steps the plant settles within one comparator period (about 2 to 4 ns of R_out C_out with the VCO load in parallel, and 1.6 ns of input filter), so tracking stepped at every clock. It later went back to at most one step every second clock (attempt 2 below).
- **Supply creep.** At typical, band 0, `vlo` crept from 0.376 to 0.394 V at a fixed code over 225 ns, and the code changed once in the settled record. The VCO gate bias (1.5 uA into 10 pF) recovered from its start-up disturbance over hundreds of ns. The bias is now a stiffer mirror switched by `en` (see the VCO notes), and the code no longer moves in the record at typical.
- **Acquisition cut short.** At slow_cold, band 31, the first comparator decision after the LO started found `vlo` near the precharge level and not below the window, which ended the whole-LSB acquisition at once. The counter then climbed half an LSB per clock and the wake took 224 ns. Whole-LSB steps now apply whenever a decision is below while the precharge is still armed, which is the wake phase that the logic already tracks.

## DCM loop, four phases

- **Limit cycle at fast_cold, band 0.** On the extracted core with C1 at 20 um, the loop at fast_cold, band 0 never settled: the code ran between 3 and 7 and `vlo` between 0.318 and 0.412 V, with 20 code changes in the record (loop bench, first run of this pass). The comparators' decisions, read clock by clock, showed two causes. With a step at every clock, the counter took two or three steps before the output had moved, because at code 4 to 6 the converter's output resistance is high and `vlo` settles over more than one comparator period. And at code 4 the output settles under the window (about 0.335 V) while at code 5 it settles above it (about 0.396 V): at the 1.2 V rail, one half-LSB step near code 4 moves `vlo` by about 60 mV, more than the 50 mV window.
- **Attempt 1, weaker switches.** The converter's switches, boost devices and drivers at 1.25 times the half cell in place of 1.5 times (scratch copy, same core). At fast_cold, band 0 the code ran between 4 and 6, with 12 changes in the record.
- **Attempt 2, a step at most every second clock.** After each tracking step the counter lets one clock pass without a step. With the 1.5 times converter and C1 at 20 um, fast_cold, band 0 then changed its code only between 4 and 5 (3 changes in the record, `vlo` 0.336 to 0.398 V): what remained was the quantization alone. The other seven runs kept their wake times (54 to 169 ns) and settled with no change. The rule is in `dcm_ctrl`.
- **Attempt 3, the band recentred.** With C1 at 23.4 um (see the VCO notes), the LO at fast_cold, band 0 runs 5.5 percent lower (2.738 GHz), and so does f_sw, which raises the converter's output resistance at each code. Code 5 then lands at 0.373 to 0.380 V, inside the window, and the run settles with no change and a wake of 98 ns (scratch copy with the final design). The same with the 1.25 times converter settled at code 5 but at 0.345 to 0.352 V, at the bottom of the window, so the 1.5 times converter stays.
- **Overshoot during the wake at band 0.** At typical, band 0, `vlo` rises to about 0.455 V for about 40 ns after the first kick, while the code steps down from the start code (3 LSB) to 5 half-LSB units at most every second clock (loop bench, final design, `doc/plots/loop_vlo.png`). The drains peak at 1.284 V, under the 1.32 V row, and the wake ends at 86 ns. No row bounds `vlo` during the wake, and we have left the start code as it is.
- The step near the bottom of the code range is still close to the window at the 1.2 V rail. Whether some code lands inside the window at every band of fast_cold is what the band sweep outside CI is for (design review, case R2); it has since run (see the band sweep below).

## Power-down

- **First LO divider stage.** With `en` low the first LO buffer parked its output high, and a TSPC stage whose clock rests high drew 39 uA at fast_cold and 85 C (a long-held clock-high state leaves an internal node at mid level). With the clock resting low the same stage draws 0.05 uA. The buffer now holds its first stages high through a footer and pull-ups, so its output rests low.
- **Start-up detector.** The detector output was pulled up while disabled, so that `below` idled low. That current ran back through the reference-side input device into the tail, through the `vlo`-side device (its gate is near 0 V in power-down) and the load diode to ground, 67 uA at fast_cold and 85 C. `below` is now a NOR of the detector output and the inverted enable, and nothing pulls the detector. The macro then drew 3.6 uA in power-down at that corner (pdown bench, schematic core). The CI run of commit b0f01f5 gives 6.55 uA with the extracted core and the present LO buffer.
- A stacked second precharge switch was tried first, because the 240 um precharge PMOS looked like the leak. It changed nothing (the PMOS leaks 0.7 uA there), and it was removed.

## Spur at 2 f_sw

The sideband at f0 plus or minus 2 f_sw comes mostly from amplitude modulation, because the Class-D swing follows `vlo`. In the runs of that time the phase-only sideband read 7 to 17 dB lower. In the CI run of commit b0f01f5 the phase-only reading lies above the combined sideband in six of eight runs, which a phase sideband alone cannot do, so that reading is not trusted. Its lower sideband at half the LO frequency lies on the edge of the band that the reader keeps around the carrier.

| attempt | change | result (loop bench, schematic) |
|---|---|---|
| 1 | output capacitor 150 pF to 250 pF | typical band 0: -44.5 to -49.3 dBc; fast_cold band 31: -39.8 to -43.8 dBc. Wake-up at typical band 0 grew from 134 to 193 ns, close to its 200 ns row, so the change was reverted. |

Four-phase interleaving of the converter, which the specification names as later work, moves the main ripple to 4 f_sw and is the planned fix.
