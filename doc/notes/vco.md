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
