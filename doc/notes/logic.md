# Counter logic notes

`dcm_ctrl` is the up/down counter of the DCM loop. It takes the window comparators' decisions on the falling edge of the comparator clock (LO/16), half a period after they are made, and sets the converter's module enables. In the transistor benches it runs in Icarus through d_cosim, from the same source that the OpenROAD flow synthesises.

| port | direction | description |
|---|---|---|
| clk | in | comparator clock, LO/16 |
| rst_n | in | asynchronous clear, active low |
| en | in | enable, low clears every register and the module enables |
| below, above | in | comparator decisions, held in their latches from the rising edge |
| mod_en[4:0] | out | module enables, `code` while `en` is high |
| code[4:0] | out | DCM code in half-LSB units |
| pre_en | out | precharge of the start-up block, released after four decisions without `below` |
| ready | out | the loop has settled, until `en` falls |
| alarm | out | the loop cannot regulate |

## Status outputs

- `ready` is asserted once the precharge is released and the code has held for eight decisions (`READY_RUNS`). It stays high until `en` or `rst_n` falls, so a one-LSB correction after a rail step does not drop it.
- `alarm` is asserted after eight decisions in a row (`ALARM_RUNS`) with the code at 31 while `below`, or at 1 while `above`. The first decision that is not pinned clears it.
- Both counters work from the previous decision's step and limit, registered, so that the comparator results stay off their paths. `ready` and `alarm` therefore come one decision later than the counts suggest.

Both outputs are macro ports, driven through a `logic_buf` each, and the loop bench prints the time from `en` to `ready` (`t_ready_ns`), the number of times it falls afterwards (`ready_drops`) and the time `alarm` is high in the settled record (`alarm_ns`).

## Late select

`below` and `above` arrive late in the half period, so the next code, the hold flag and the step flag are worked out for a `below` decision and for an `above` decision from the registers alone, and the two decisions only select between them in `dcm_select`. That module carries `keep_hierarchy`, because synthesis otherwise folds the selection back into the adders. The counter's behaviour is unchanged. 2,000,000 random decisions with `en` and `rst_n` toggling gave the same `code`, `mod_en` and `pre_en` as the previous revision in a scratch Icarus bench, and a scratch Yosys equivalence check (`equiv_make`, `equiv_simple` and `equiv_induct` on both flattened designs, with the asynchronous clear made synchronous by `async2sync`) proved the three outputs equal. Neither check is committed.

## Reset test

`benches/logic_reset.sv` (bench `logic`, run in Icarus with no corner) starts with every input unknown, asserts `rst_n` and `en` low at 0.5 ns, and then checks all 13 output bits after power-up, a first wake of 200 random decisions, `en` low with the clock stopped high and then unknown, a second wake without reset, and `rst_n` low during a wake with `below` unknown. It prints `unknown_outputs = 0` over 608 checks, in the final CI run too.

A clear that is asserted from time zero by a variable's initial value gives Icarus no falling edge, so the registers stayed unknown in the first version of the test. In hardware the clear acts as a level. The test now starts the clears unknown and asserts them at 0.5 ns, as a supply ramp does.

## Loop bench

`benches/logic_bench.sv` (bench `logic`, after the reset test) runs `dcm_ctrl` inside the real-number model of the loop, with the model's parameters at typical from `tests/cases/model_typical.txt`. It counts decisions on the falling edge of `clk_cmp`, as the counter does, reads the two comparator decisions inside the model, works out what the rules allow and compares the outputs 1 ps later. After a mismatch it carries on from the counter's actual state, so one slip gives one line. Every comparison is a `===`, so an unknown output fails. It prints `checks` and `failures`.

| rule | check |
|---|---|
| code step | +2 (capped at 31) for `below` while `pre_en` is high, otherwise +1 or -1, a step is followed by a decision that holds, the code stays in 1 to 31 and never moves without a decision |
| `pre_en` | high from `en` until exactly the fourth decision in a row without `below`, then low until the next clear |
| `ready` | rises exactly when `pre_en` has been low and the code still for the eight decisions before, stays set until `en` or `rst_n` falls, never rises while either is low |
| `alarm` | rises after exactly eight pinned decisions and falls one decision after the first decision that is not pinned |
| clears | code 6, `pre_en` 1, `ready` 0 and `alarm` 0 at each edge of `en` and `rst_n`, through the whole time `en` is low and at every clock while `rst_n` is held low |
| settled | after each disturbance and 16 decisions without a step, `vlo` stays inside 0.33 to 0.41 V, the code does not move, `ready` is 1 and `alarm` 0 for 16 more decisions |

The sequence is a first wake from reset at 1.2 V and band 15 with the hand-over, a second wake after 50 ns of `en` low with `rst_n` high (at 1.0 V, where the precharge steps the code by whole LSB), `rst_n` low for 40 ns two decisions after the precharge release, band steps of one LSB (15 to 16 and back, 0 to 1 and back, 31 to 30 and back), rail steps between 1.0 and 1.2 V, and a window moved out of reach above (0.70 and 0.75 V) and then below (0 and 0.05 V), each time until `alarm` rises at code 31 or 1, holds for 16 decisions and clears once the window is restored. Every wait is limited by a count of decisions, and a clock that stops for 500 ns or a run past 20 us of simulated time is a failure.

The planted fault `tests/faults/early_precharge_release.patch` releases the precharge at the third quiet decision. The bench reports one failure for each wake under it.

## OpenROAD flow

`flow/dcm_ctrl.sh` runs the stock ORFS flow for ihp-sg13g2 with sg13g2_stdcell on `rtl/dcm_ctrl.sv`, in the bench's own work folder and with one thread (bench `flow`, about 3.5 minutes). It times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session and prints the routing violations and the worst setup and hold slack over both.

| constraint | value | reason |
|---|---|---|
| clock period | 5.83 ns | LO/16 at the highest LO of any corner, 2.742 GHz (coverage bench, fast_cold, code 0) |
| derate | 0.95 early, 1.05 late, cells and nets | |
| below, above | 1.9 ns after the rising edge (max), 0 (min) | the comparator's slowest decision is 1.82 ns (slow_cold) |
| outputs | 0.5 ns before the next rising edge | launched on the falling edge, they must settle before the next decision |
| en, rst_n | false path | asynchronous clears, and the clock stops while `en` is low |

The port budgets count from the mean clock arrival at the registers (0.42 ns at the slow corner). The comparators are clocked where the counter's clock enters the block, so this is stricter than the circuit by that latency. Note that the kit's slow Liberty is characterised at 1.08 V, while the macro's rail goes down to 1.0 V, and the 5 percent derate is not shown to cover the difference.

The die is 62 by 62 um. The stock power grid needs a die of about 90 um for its ring and TopMetal straps (PDN-0185), so `flow/pdn.tcl` straps the Metal1 rails on Metal4 alone. Tracks, the global routing adjustment and the clock tree settings follow the kit's known traps.

A scratch run of the script on the final RTL gave no routing violation, a setup slack of 0.0895 ns (slow corner) and a hold slack of 0.1885 ns (fast corner), and the final CI run (commit "Logic: ready and alarm outputs on the macro's ports...") gave the same three figures in 3.7 minutes. In that run `ready` rose 119.5 to 180.2 ns after `en` in the eight loop runs (latest at slow_hot, band 31; extracted core and LO buffer, schematic cells), never fell again, and `alarm` stayed low.

## Failures

- **Setup at the slow corner.** With the counter as it was, the path from `below` to `code[4]` passed eight cells and missed setup by 0.43 ns, and by 0.50 ns already before the clock tree. About 0.5 ns of it was buffering of the fanout of `below`.
- **Restructured without a boundary.** Working out the next states from the registers and selecting them by `below` and `above` in one `always_comb` gave -0.40 ns, because synthesis merged the selection into the adders again (`above` passed five cells). `keep` on the intermediate nets did not stop it.
- **Status counters on the comparator paths.** With `ready` and `alarm` counting from the current decision, the path from `below` into the steady counter missed by 0.28 ns. Registering the step and the limit first took them off the path, and the code register then missed by 0.11 ns through its enable logic.
- **Select module.** With the selection in its own kept module, `above` passes an input buffer and two multiplexers, and setup is met by 0.09 ns.
