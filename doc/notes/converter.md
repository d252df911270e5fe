# Converter design notes

These are the failures met while taking the converter to its first cut, with their causes and fixes. Every figure comes from the schematic (`benches/converter.sp`, code 31, rload 60 ohm, unless stated).

## Gate drive power at full code

The first sizing (S1 8 um, S2 to S4 5 um per unit, final drivers 3/6 um per unit, 10 fF of route per unit and net) drew 8.9 mW of overhead above the ideal 2:1 input power at typical. The switch gates account for only about 2 mW of that. Driver self-load and the wire estimates take most of the rest. Shrinking the drivers to 2/4 um brought it to 7.1 mW but slowed the edges at the slow corners, which cost output resistance.

We kept the larger drivers. The overhead scales with the code because disabled modules do not toggle, and the loop settles near code 6 to 7 at typical (1.95 mW of overhead at code 6). The 2.5 mW budget is therefore met at the operating point, but not at code 31.

## Output resistance at the slow corners

With 5 um for S3 and a 7 um by 7 um boost capacitor, S3 reached only about 0.8 V of gate-source voltage at slow_cold. It dropped twice the voltage of S2, and the output resistance was 23 ohm at slow_hot and 19 ohm at slow_cold. Note that slow_cold, not slow_hot, was the weaker corner for the bootstrapped switches. The cause was charge sharing between the boost capacitor and the S3 gate, which is discharged to ground every cycle, plus slow driver edges at 1.0 V.

The fix widened S3 to 7 um, enlarged its boost capacitor to 12 um by 12 um and took 1 um from S4, which has the full rail and sees no body effect. It also restored the 3/6 um final drivers and sped up the dead-time NOR (below). The result is 16.1 ohm at slow_hot and 16.9 ohm at slow_cold.

## Dead time

The first phase generator took its NOR feedback from the buffered phases and gave 156 ps of dead time at typical. Feedback from the NOR outputs with 4 um PMOS still gave 48 ps at typical and 93 to 99 ps at the slow corners. With 10 um PMOS the gate delay fell to 17 ps at typical and 39 ps at slow_cold, which is too short. A poly resistor (rppd, 2.5 kohm) in each feedback path then gave 69 to 110 ps and raised the ripple. At 1.2 kohm the dead time is 46 ps at typical, 73 ps at slow_hot, 79 ps at slow_cold and 39 ps at fast_cold. The fast_cold figure is 1 ps under the 40 ps floor.

## Bench failures

- `{rload}` is not visible in `.control`, so the load current is measured through a zero-volt source in series with the load.
- The dead-time measure at module 4 found no edge at codes below 16, because that module is off. It now reads the shared phase bus inside the phase generator, which toggles at every code. At code 31 and fast_cold the bus reads 38.8 ps against 37.2 ps at the module 4 outputs.
- The first dead-time measure paired edges from different cycles at fast_cold. Each rising edge is now searched from the falling edge before it.
- With the start level on `vlo` changed from 0.514 to 0.529 V, the operating point at code 31 failed with NaN node voltages after gmin and source stepping. A 10 Gohm `rshunt` option fixed it without changing any figure.

## Open items

- Ripple is 12.1 mV at typical, 11.1 mV at slow_hot, 11.7 mV at slow_cold and 14.8 mV at fast_cold, all at code 31. The 10 mV budget is missed. The ripple scales with the load current (about 1.3 to 1.7 mV per mA), so in the window it is about 7.3 mV at typical (code 6) and 11 to 13 mV at slow_hot near 8 mA. About half of it comes from the gap in output current during the dead time and the switch edges. A quadrature clock from the divider, which would run half the modules a quarter period late, would double the ripple frequency and cut its amplitude. That change belongs to the divider and the plan.
- The S2 and S3 gates and the boost nodes reach about vlo plus 0.9 times the rail (up to 1.55 V at 1.2 V). That exceeds the nominal rail across the off charge devices (MC2, MN3) and from gate to bulk. The reliability limits must be checked.
- The power-down leakage was simulated only at the ff, 1.2 V, 85 C scratch corner with the clock stopped (see the report).
