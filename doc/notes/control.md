# Divider and comparator design notes

The divider gives the converter its two LO/4 clocks and the comparators their LO/16 clock. These notes give its design and figures, then the failures met with the divider and the comparator, with cause and fix. Every figure comes from the schematic.

## Divider

Two `tspc_dff` flip-flops, both clocked by `clk_lo`, form a Johnson ring (the first takes the second's qn, the second takes the first's q), so I and Q run at LO/4 exactly one LO period apart. The ring nodes drive only the other flip-flop and one `logic_buf` each, and the buffers drive `clk_i` and `clk_q`. Two more flip-flops, each dividing by 2, make `clk_cmp` at LO/16 from `clk_i`. A PMOS on each flip-flop holds qn high while `en` is low, so with the LO buffer output resting low every stage sits in precharge and every output rests low.

| port | description |
|---|---|
| clk_lo | LO buffer output |
| en | enable, low resets every stage |
| clk_i, clk_q | LO/4, Q one LO period after I |
| clk_cmp | LO/16 from I, for the comparators and the counter |
| vdd, vss | rail and ground |

The I to Q spacing follows the loads. `clk_i` also clocks the LO/16 chain and, in the macro as planned, the start-up flag (about 10 fF), so `clk_q` carries one flip-flop clock input and 10 fF of MIM. The ring's data inputs load `ring_i` and `qn_q`, so `ring_q` and `qn_i` carry one data input each, from flip-flops held in precharge with qn tied high. Each flip-flop presents 12.7 um of gate to its clock, so the ring loads `clk_lo` with 25.4 um, against 6 um for the first stage of the old chain.

The figures come from `benches/divider.sp`: a 50 ps edge LO source through 50 ohm, both phase generators with their bus loads, both comparators on `clk_cmp` and 10 fF on `clk_i`. `iq_error_ps` is the largest error over eight rising and eight falling edges, and the power is that of the divider rail at 2.44 GHz, loads included.

| corner | division at 3.64 GHz | iq_error_ps | p_divider_mw |
|---|---|---|---|
| typical | correct | 3.84 | 0.361 |
| slow_cold | correct | 5.90 | 0.241 |
| slow_hot | correct | 6.29 | 0.242 |
| fast_cold | correct | 2.44 | 0.369 |

A scratch bench with a chirped LO (2.6 to 4.6 GHz in 24 ns) and lumped loads reads the frequency at which the I period first differs from four LO periods. The ring divides correctly up to 4.08 GHz at slow_cold and 4.29 GHz at slow_hot, and from 1.8 to 3.4 GHz (the whole chirp) at typical and fast_cold.

`benches/divider_pdown.sp` holds `en` and the clock low and presets the ring in each of its four states. At ff, 1.2 V and 85 C (fast_cold at 85 C) the divider draws 0.229, 0.225, 0.223 and 0.228 uA from the states 00, 10, 11 and 01, a spread of 0.006 uA.

## Divider: failures

- **Ring from the old sizes.** The first ring used the `tspc_div2` sizes with the reset PMOS added and drove its loads from the flip-flop outputs. It divided by 5 at 2.44 GHz at slow_cold, failed at 3.64 GHz at both slow corners, and Q lagged by 14.1 ps at typical.
- **Load balance.** With only a clock-input dummy and 10 fF on Q, `qn_q` switched 9 to 10 ps later than `qn_i`, because it also drives the first flip-flop's data input, and Q lagged by 10 to 14 ps at typical. The data-input dummies on `qn_i` and the Q ring node brought the error within 2 ps at typical.
- **Ring speed.** In this flip-flop qn must switch within the clock-high phase, because b is precharged again in the low phase, and b must be precharged before the next edge. At 3.64 GHz and the slow corners qn stalled at 0.3 to 0.85 V for a cycle, with the other flip-flop's data input and the phase generator, LO/16 chain and 10 fF on its output, and the ring divided by 5 or 6. The output buffers took the external loads off the ring nodes. We then sized the flip-flop with the chirped bench: the precharge PMOS (MP4) set the limit, and 2.0 to 2.7 um alone raised slow_cold from 3.52 to 3.79 GHz. A variant with 16 um of clock gate reached 4.59 GHz at slow_cold, and we kept 12.7 um at 4.08 GHz for the load on the LO buffer.
- **Two division modes.** At 3.64 GHz an undersized ring divided by 4 from one operating point and by 6 from another, because its dynamic nodes held an extra state. The bench now releases the ring from reset before the first LO edge, as the macro does, and the sizing keeps 12 percent of margin at slow_cold.
- **Operating point.** With `en` high from the start, qn of every flip-flop floats while the clock is low, and the operating point failed at slow_cold. The benches start with `en` low and set `rshunt=1e10`.
- **Bench time.** Runs over 64 LO cycles at 3.64 GHz and 48 at 2.44 GHz took 2.2 CPU-minutes at slow_cold. Windows of 32 cycles give the same figures in 1.15 CPU-minutes.
- **Start-up flag on another clock.** The 10 fF dummy on `clk_q` balances the start-up flag on `clk_i`. With the flag load taken off `clk_i` and the dummy left in place, Q was 24.1 ps late at slow_cold and 24.9 ps late at slow_hot. With both removed, the error is 5.9 and 4.9 ps. The dummy must follow the flag.

## tspc_div2 (first cut)

- **Chain margin at slow_cold.** The first sizing (every device 1 um except MN3 0.5 um, MP7 and MP10 1.5 um) divided correctly at 3.43 GHz at typical, slow_hot, slow_cold and fast_cold, but at slow_cold the chain failed at 3.8 GHz in the second and third stages while the first stage still divided 4.1 GHz. The output `qn` falls one device after the clock edge but rises only after `b` has discharged through MN5 and MN6, so each output has a short low phase (0.17 ns of 0.53 ns at 1.9 GHz). The next stage then charges `a` only to 0.66 to 0.8 V in that phase, `b` discharges slowly, and the 30 fF stage output swung 0.4 to 1.0 V, which stage 3 did not see as a clock. We widened MP1, MP2, MN5 and MN6 to 2 um, and the chain then divides 3.8 GHz at slow_cold.
- **Bench run time.** A `tran 1p` step caps the time step at 1 ps, and the first bench took 150 s. A 4 ps step gives the same frequencies in 39 s.
- **Bench bookkeeping.** `echo $&vec[i]` is not accepted by ngspice, so each figure is copied to a scalar first. `vector(10)` holds 0 to 9, not zeros, so a stage that never toggled printed its index as a frequency until the vector was cleared.

## comparator

- **Kickback offset.** The first cut (input pair 16 um by 1 um, filter 2 kohm and 0.8 pF on each input, one vref node behind 1 kohm shared by three instances) tripped 6.7 mV below vref at typical. Each evaluation moves about 50 fC of channel charge of the input pair into the filter node, about 60 mV on 0.8 pF. The filter recovers only to about 13 percent by the next edge, and the vref side, with its extra 1 kohm and its shared node, recovered differently from vin. With 50 ohm on both inputs the same cell tripped at +0.7 mV.
- **Fix.** The filter is now 1.05 kohm and 1.6 pF (96 MHz), the input pair 16 um by 0.6 um (9.6 um2, less channel charge for the same matching), and each instance has its own reference resistor in the bench. With 1 kohm on vref the trip still moves by -3.3 mV, and 5 pF of decoupling at the vref pin brings it to -0.4 mV. The bench therefore feeds vref through 1 kohm with 5 pF at the pin, and the macro needs the same on `vref_lo` and `vref_hi` (or a source impedance of about 50 ohm).
- **Decision time at slow_cold.** With the input pair at 0.8 um length and the latch at 0.35 um (NMOS) and 0.25 um (PMOS), a 1 mV decision took 2.17 ns at slow_cold. A 0.6 um input pair and a 0.25 um and 0.2 um latch bring it to 1.82 ns.
- **Decision at the first edge.** The decision time is taken at the first clock edge after the operating point, where the filter nodes carry no kickback history. With 1 kohm and no decoupling on vref, the input set 1 mV above the measured trip point decided low at that edge, so the measure found nothing. With matched or decoupled inputs the first edge is representative.
- **Offset under mismatch.** Five mismatch samples at typical (ten comparator instances) gave trip points from -5.5 to +3.6 mV around vref, a sigma of 2.8 mV against the 1.3 mV budget. The input pair alone accounts for about 1.0 mV, so the latch devices (MN5 and MN6 at 0.5 um2, MP3 and MP4 at 0.6 um2) dominate. This is not fixed yet. The next sizing gives the latch about four times the area and trades part of the 0.2 ns of margin in the decision time at slow_cold.
- **Offset figure.** The bench first printed the mean of the rising trip of one instance and the falling trip of the other as the offset, and their difference as hysteresis. Under mismatch the two instances differ, so that mixed two offsets. Each instance now prints its own trip point.

## comparator, offset pass

- **Where the offset comes from.** A probe copy of the cell with a voltage source in series with single gates gave the input-referred sensitivity of each latch device at typical: 0.50 for MP3 and MP4, 0.21 for MN5 and MN6 (0.28 and 0.05 at slow_cold). With the kit's mismatch (2.2 mV um for PMOS and 3.9 mV um for NMOS) that is 2.0 mV from the PMOS latch, 1.6 mV from the NMOS latch and 1.0 mV from the input pair, 2.7 mV in all, which agrees with the 2.8 mV found under mismatch. The input pair sits at a large overdrive at typical (its gate is near 0.35 V), so the gain ahead of the latch is only about 2.
- **Larger latch alone did not work.** A latch of 24 um by 0.28 um (PMOS) and 10 um by 0.26 um (NMOS) with a 32 um pair raised both sensitivities (0.47 and 0.28 at slow_cold) and took 2.97 ns at slow_cold. A long, weak PMOS latch (2 um by 1 um) cut its own sensitivity to 0.17 but moved the whole decision to the NMOS latch, whose sensitivity rose above 0.6. Widening only the input pair changed the gain little, because its overdrive is set by the input level.
- **Gain ahead of the latch costs time at slow_cold.** A current-limiting tail (2 um) cut the PMOS sensitivity to 0.34 but took the probe's decision time at slow_cold from 1.56 to 2.08 ns. 40 fF and 80 fF on `x1` and `x2` gave 0.32 and 0.29, at 2.26 ns and about 3 ns.
- **Chosen sizing.** The core is scaled by three (pair 48 um by 0.6 um, tail 24 um, latch PMOS 9 um by 0.2 um, latch NMOS 6 um by 0.5 um, resets 1.5 um, clock inverter 6 um and 3 um), with 30 fF of cap_cmim on `x1` and `x2` and 1 um NMOS in the isolating inverters. The probe predicted 1.25 mV. Under mismatch at typical, five samples (ten instances) do not establish the sigma of the trip points, and twenty samples (`--samples 20`, 2026-12-22) spread wider, from -7.4 to +3.5 mV about vref, so the budget of 1.3 mV is still missed. Power rose to 0.124 mW at typical.
- **Bench trip reading.** The bench read the trip level at the pin at the decision instant. The pin then carries the kickback spike and, with ripple, the ripple, which is nearly synchronous with the clock (1.22 GHz against 152 MHz). With 10 mV of ripple this showed a false shift of -4.4 mV. The trip is now read at the ramp source.
- **Kickback offset grew.** Read at the source, the trip lies 3.0 mV (rising) and 2.7 mV (falling) below vref at typical, against 1.1 mV for the previous sizing in the same bench. The larger pair injects three times the charge, and the vin side (50 ohm) and the vref side (1 kohm and 5 pF) recover differently. Because of this the first clock edge is no longer representative, and the decision measure at 1 mV above the trip found no event at typical. This is not fixed yet.
