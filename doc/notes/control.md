# Divider and comparator design notes

These are the first sizings of `tspc_div2` and `comparator` that did not work, and the benches that failed, with cause and fix. Every figure comes from the schematic.

## tspc_div2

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
- **Chosen sizing.** The core is scaled by three (pair 48 um by 0.6 um, tail 24 um, latch PMOS 9 um by 0.2 um, latch NMOS 6 um by 0.5 um, resets 1.5 um, clock inverter 6 um and 3 um), with 30 fF of cap_cmim on `x1` and `x2` and 1 um NMOS in the isolating inverters. The probe predicted 1.25 mV. Under mismatch (five samples, ten instances, typical) the trip points had a sigma of 1.41 mV about their mean, so the budget of 1.3 mV is still missed. Power rose to 0.124 mW at typical.
- **Bench trip reading.** The bench read the trip level at the pin at the decision instant. The pin then carries the kickback spike and, with ripple, the ripple, which is nearly synchronous with the clock (1.22 GHz against 152 MHz). With 10 mV of ripple this showed a false shift of -4.4 mV. The trip is now read at the ramp source.
- **Kickback offset grew.** Read at the source, the trip lies 3.0 mV (rising) and 2.7 mV (falling) below vref at typical, against 1.1 mV for the previous sizing in the same bench. The larger pair injects three times the charge, and the vin side (50 ohm) and the vref side (1 kohm and 5 pF) recover differently. Because of this the first clock edge is no longer representative, and the decision measure at 1 mV above the trip found no event at typical. This is not fixed yet.
