# Macro integration notes

These are the failures met while putting the blocks together into the macro and its loop bench, with cause and fix. Figures come from the schematic, in loop bench runs at the corner named.

## Logic co-simulation

- **Bit order of d_cosim vectors.** The first wrapper took the first pin of the SPICE input vector as bit 0, and the counter never left reset. A test module that echoed its inputs showed that d_cosim maps the first pin of each vector to the top bit, as a Verilog concatenation does. The wrapper now declares `{en, rst_n, clk, below, above}` and `{mod_en[4:0], pre_en}`, and the macro lists its pins in that order.
- **Two counts per clock edge.** With `in_low = 0.5` and `in_high = 0.7` on the input bridge, the clock passed through the unknown state on each edge, and Verilog counts 0 to x and x to 1 as two rising edges. The counter stepped by 4 in place of 2. Both bridge thresholds are now half the rail.
- **1 ns output delay.** d_cosim delays its outputs by 1 ns unless told otherwise. The model now sets `delay=10p`.

## Simulation time

- **Loop run too slow.** With gear integration at reltol 1e-4 and a 4 ps step limit, 80 ns of the macro took 8.6 CPU-minutes (38,000 time points, 3 iterations each, about 4 ms of device evaluation per iteration for about 400 PSP transistors). Trapezoidal integration at reltol 1e-3 with KLU and a 10 ps limit took 2.3 minutes for the same 80 ns, and moved the LO by 0.1 percent and the settled code not at all.
- **Operating point at -20 C.** With KLU, the operating point failed at slow_cold and fast_cold with a singular matrix. A 10 Gohm shunt on every node (`rshunt=1e10`) fixes it.

## LO buffer

- **Divider stalls at slow_hot.** At slow_hot, band 31, the LO started with about 0.85 V of drain swing while `vlo` sat near 0.29 V, but the plain inverter on `lo_p` gave a clock that reached only 0.28 V at its low end, and the TSPC chain passed about one edge in eight. The converter then barely ran and `vlo` never reached the window. The buffer is now AC-coupled through 150 fF and self-biased at its threshold by a 20 kohm rppd, with a second inverter to square the edges and an enable that holds both stages low in power-down. It divides correctly from 0.6 V of swing at slow_hot to 1.3 V at fast_cold.

## DCM loop

- **Acquisition overshoot.** With decisions taken one clock late and a whole LSB step at every clock, the counter overshot by two LSB after a wake at typical, band 0, and `vlo` peaked at 0.45 V (drains 1.27 V). The counter now takes the comparator decision on the falling clock edge, half a period after the decision.
- **Slow return after overshoot.** With a step at most every second clock in tracking, the return from the overshoot took about 50 ns. With half-LSB steps the plant settles within one comparator period (about 2 to 4 ns of R_out C_out with the VCO load in parallel, and 1.6 ns of input filter), so tracking now steps at every clock.
- **Supply creep.** At typical, band 0, `vlo` crept from 0.376 to 0.394 V at a fixed code over 225 ns, and the code changed once in the settled record. The VCO gate bias (1.5 uA into 10 pF) recovered from its start-up disturbance over hundreds of ns. The bias is now a stiffer mirror switched by `en` (see the VCO notes), and the code no longer moves in the record at typical.
- **Acquisition cut short.** At slow_cold, band 31, the first comparator decision after the LO started found `vlo` near the precharge level and not below the window, which ended the whole-LSB acquisition at once. The counter then climbed half an LSB per clock and the wake took 224 ns. Whole-LSB steps now apply whenever a decision is below while the precharge is still armed, which is the wake phase that the logic already tracks.

## Power-down

- **First LO divider stage.** With `en` low the first LO buffer parked its output high, and a TSPC stage whose clock rests high drew 39 uA at fast_cold and 85 C (a long-held clock-high state leaves an internal node at mid level). With the clock resting low the same stage draws 0.05 uA. The buffer now holds its first stages high through a footer and pull-ups, so its output rests low.
- **Start-up detector.** The detector output was pulled up while disabled, so that `below` idled low. That current ran back through the reference-side input device into the tail, through the `vlo`-side device (its gate is near 0 V in power-down) and the load diode to ground, 67 uA at fast_cold and 85 C. `below` is now a NOR of the detector output and the inverted enable, and nothing pulls the detector. The macro draws 3.6 uA in power-down at that corner (pdown bench, schematic).
- A stacked second precharge switch was tried first, because the 240 um precharge PMOS looked like the leak. It changed nothing (the PMOS leaks 0.7 uA there), and it was removed.

## Spur at 2 f_sw

The sideband at f0 plus or minus 2 f_sw comes mostly from amplitude modulation, because the Class-D swing follows `vlo`. The phase-only sideband is 7 to 17 dB lower in every run.

| attempt | change | result (loop bench, schematic) |
|---|---|---|
| 1 | output capacitor 150 pF to 250 pF | typical band 0: -44.5 to -49.3 dBc; fast_cold band 31: -39.8 to -43.8 dBc. Wake-up at typical band 0 grew from 134 to 193 ns, close to its 200 ns row, so the change was reverted. |

Four-phase interleaving of the converter, which the specification names as later work, moves the main ripple to 4 f_sw and is the planned fix.
