// Self-checking bench of dcm_ctrl in the real-number model of the loop.
`timescale 1ps/1fs
module logic_bench
    import model_parameters::*;
;

    localparam real STEP = 10e-12;

    // RULES OF THE LOGIC
    localparam int START_CODE = 6;
    localparam int MAX_CODE   = 31;
    localparam int MIN_CODE   = 1;
    localparam int QUIET_RUNS = 4;
    localparam int READY_RUNS = 8;
    localparam int ALARM_RUNS = 8;

    // SETTLING
    localparam real VLO_MIN       = 0.33;
    localparam real VLO_MAX       = 0.41;
    localparam real VREF_LO       = 0.345;
    localparam real VREF_HI       = 0.395;
    localparam int  SETTLE_RUNS   = 16;      // decisions without a step before a settle counts
    localparam int  WATCH_RUNS    = 16;      // decisions watched once settled
    localparam int  SETTLE_LIMIT  = 300;     // decisions
    localparam int  RELEASE_LIMIT = 200;     // decisions
    localparam int  ALARM_LIMIT   = 400;     // decisions
    localparam real CLOCK_GAP     = 500e3;   // ps without a decision before the clock counts as stopped
    localparam real TIME_LIMIT    = 20e6;    // ps

    // CONDITIONS
    localparam int RELEASED    = 0;
    localparam int READY_SET   = 1;
    localparam int ALARM_SET   = 2;
    localparam int ALARM_CLEAR = 3;
    localparam int SETTLED     = 4;

    real        vdd, vref_lo, vref_hi;
    logic       en, rst_n;
    logic [4:0] band;
    real        vlo, frequency, cycles, ripple;
    logic [4:0] code;
    logic       pre_en, ready, alarm, clk_cmp;

    agrilo_model #(.STEP(STEP)) dut (.*);

    string parameter_file;
    int    checks = 0;
    int    failures = 0;
    int    decisions = 0;
    realtime last_decision = 0.0;

    // Expected state, taken over from the logic after every decision
    int    expected_code;
    logic  expected_hold;
    logic  expected_pre_en;
    logic  expected_ready;
    int    quiet_runs;       // decisions in a row without below
    int    steady_runs;      // decisions in a row leaving pre_en low and the code still
    int    pinned_runs;      // decisions in a row pinned at a code limit

    int    settle_start;
    logic  watching = 1'b0;
    real   vlo_low, vlo_high;

    // CHECKS
    task automatic check(input bit pass, input string what, input string values);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %.3f ns: %s: %s", $realtime / 1000.0, what, values);
        end
    endtask

    function automatic string outputs();
        return $sformatf("code=%0d pre_en=%b ready=%b alarm=%b vlo=%.4f V", code, pre_en, ready, alarm, vlo);
    endfunction

    task automatic finish_run();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    function automatic bit clock_stopped(input realtime since);
        return $realtime - ((last_decision > since) ? last_decision : since) > CLOCK_GAP;
    endfunction

    // Without decisions nothing further can be checked
    task automatic stop_if_clock_stopped(input realtime since, input string step);
        if (clock_stopped(since)) begin
            check(1'b0, {step, ": clock stopped"},
                  $sformatf("no decision in %.0f ns, remaining steps skipped, %s", CLOCK_GAP / 1000.0, outputs()));
            finish_run();
        end
    endtask

    task automatic check_start(input string step);
        check(code === 5'(START_CODE) && pre_en === 1'b1 && ready === 1'b0 && alarm === 1'b0,
              {step, ": start state"}, outputs());
    endtask

    task automatic restart();
        expected_code   = START_CODE;
        expected_hold   = 1'b0;
        expected_pre_en = 1'b1;
        expected_ready  = 1'b0;
        quiet_runs      = 0;
        steady_runs     = 0;
        pinned_runs     = 0;
    endtask

    // DECISIONS
    // The logic takes each decision on the falling edge of clk_cmp. The bench reads the same
    // comparator results there, works out what the rules allow, and compares 1 ps later.
    task automatic decide();
        logic  below_now, above_now;
        logic  pinned, hold_next, pre_en_next, ready_next, alarm_next;
        int    code_before, code_next;
        string previous;

        below_now   = dut.below;
        above_now   = dut.above;
        code_before = expected_code;
        previous    = $sformatf("below=%b above=%b code=%0d pre_en=%b hold=%b before", below_now, above_now,
                                code_before, expected_pre_en, expected_hold);

        // Code step
        // A decision below steps a whole LSB (2 codes) while the precharge is armed. Otherwise a
        // step is half an LSB, and a decision right after such a step holds the code.
        code_next = expected_code;
        hold_next = 1'b0;
        if (below_now === 1'b1) begin
            if (expected_pre_en) begin
                code_next = (expected_code + 2 > MAX_CODE) ? MAX_CODE : expected_code + 2;
            end else if (!expected_hold && expected_code < MAX_CODE) begin
                code_next = expected_code + 1;
                hold_next = 1'b1;
            end
        end else if (above_now === 1'b1) begin
            if (!expected_hold && expected_code > MIN_CODE) begin
                code_next = expected_code - 1;
                hold_next = 1'b1;
            end
        end

        // Precharge, ready and alarm
        quiet_runs  = (below_now === 1'b0) ? quiet_runs + 1 : 0;
        pre_en_next = expected_pre_en && quiet_runs < QUIET_RUNS;
        ready_next  = expected_ready || steady_runs >= READY_RUNS;
        alarm_next  = pinned_runs >= ALARM_RUNS;
        pinned      = (below_now === 1'b1) ? expected_code == MAX_CODE
                                           : above_now === 1'b1 && expected_code == MIN_CODE;

        #1;
        if (en === 1'b1 && rst_n === 1'b1) begin
            check(code === 5'(code_next), "code step",
                  $sformatf("code %0d, expected %0d, %s", code, code_next, previous));
            check(pre_en === pre_en_next, "precharge release",
                  $sformatf("pre_en %b, expected %b after %0d decisions in a row without below, %s",
                            pre_en, pre_en_next, quiet_runs, previous));
            check(ready === ready_next, "ready",
                  $sformatf("ready %b, expected %b after %0d decisions with pre_en low and no step, %s",
                            ready, ready_next, steady_runs, previous));
            check(alarm === alarm_next, "alarm",
                  $sformatf("alarm %b, expected %b after %0d pinned decisions, %s",
                            alarm, alarm_next, pinned_runs, previous));

            // Follow the logic from where it is, so that one slip is reported once
            if (code === 5'(code_next))
                expected_hold = hold_next;
            else
                expected_hold = (code == code_before + 1 || code == code_before - 1)
                                && !(expected_pre_en && below_now === 1'b1);
            expected_code   = code;
            expected_pre_en = pre_en;
            expected_ready  = ready;
            steady_runs     = (pre_en === 1'b0 && code == code_before) ? steady_runs + 1 : 0;
            pinned_runs     = pinned ? pinned_runs + 1 : 0;

            if (watching) begin
                if (vlo < vlo_low) vlo_low = vlo;
                if (vlo > vlo_high) vlo_high = vlo;
            end
            decisions++;
            last_decision = $realtime;
        end
    endtask

    always @(negedge clk_cmp) begin
        if (en === 1'b1 && rst_n === 1'b1) decide();
        else if (en === 1'b1 && rst_n === 1'b0) #1 check_start("clocked with rst_n low");
    end

    // CLEARS
    always @(en or rst_n) begin
        if (en !== 1'b1 || rst_n !== 1'b1) restart();
        #1;
        if (en !== 1'bx && rst_n !== 1'bx) check_start($sformatf("en=%b rst_n=%b", en, rst_n));
    end

    // READY BETWEEN DECISIONS
    always @(posedge ready)
        check(en === 1'b1 && rst_n === 1'b1, "ready rose with en or rst_n low",
              $sformatf("en=%b rst_n=%b %s", en, rst_n, outputs()));

    always @(negedge ready)
        check(en !== 1'b1 || rst_n !== 1'b1, "ready fell with en and rst_n high", outputs());

    // WAITS
    function automatic bit met(input int condition);
        case (condition)
            RELEASED:    return pre_en === 1'b0;
            READY_SET:   return ready === 1'b1;
            ALARM_SET:   return alarm === 1'b1;
            ALARM_CLEAR: return alarm === 1'b0;
            SETTLED:     return steady_runs >= SETTLE_RUNS && decisions >= settle_start + SETTLE_RUNS;
            default:     return 1'b0;
        endcase
    endfunction

    function automatic string condition_name(input int condition);
        case (condition)
            RELEASED:    return "precharge release";
            READY_SET:   return "ready";
            ALARM_SET:   return "alarm";
            ALARM_CLEAR: return "alarm cleared";
            SETTLED:     return $sformatf("%0d decisions in a row without a step", SETTLE_RUNS);
            default:     return "unknown condition";
        endcase
    endfunction

    task automatic wait_for(input int condition, input int limit, input string step);
        int      first;
        realtime since;

        first = decisions;
        since = $realtime;
        while (!met(condition) && decisions < first + limit && !clock_stopped(since)) #100;
        stop_if_clock_stopped(since, step);
        check(met(condition), {step, ": ", condition_name(condition)},
              $sformatf("not reached within %0d decisions (%0d taken), %s", limit, decisions - first, outputs()));
    endtask

    task automatic wait_decisions(input int count, input string step);
        int      first;
        realtime since;

        first = decisions;
        since = $realtime;
        while (decisions < first + count && !clock_stopped(since)) #100;
        stop_if_clock_stopped(since, step);
    endtask

    // Settled once the code has held for SETTLE_RUNS decisions since the disturbance, then
    // watched for WATCH_RUNS more
    task automatic settle(input string step);
        int runs_before;

        settle_start = decisions;
        wait_for(SETTLED, SETTLE_LIMIT, step);
        vlo_low     = vlo;
        vlo_high    = vlo;
        runs_before = steady_runs;
        watching    = 1'b1;
        wait_decisions(WATCH_RUNS, step);
        watching    = 1'b0;

        check(vlo_low >= VLO_MIN && vlo_high <= VLO_MAX, {step, ": vlo settled in the window"},
              $sformatf("vlo %.4f to %.4f V over %0d decisions, limits %.2f to %.2f V", vlo_low, vlo_high,
                        WATCH_RUNS, VLO_MIN, VLO_MAX));
        check(steady_runs >= runs_before + WATCH_RUNS, {step, ": code steady"},
              $sformatf("%0d decisions in a row without a step after %0d more decisions, %s", steady_runs,
                        WATCH_RUNS, outputs()));
        check(ready === 1'b1 && alarm === 1'b0, {step, ": ready without alarm"}, outputs());
    endtask

    task automatic wake(input string step);
        en = 1'b1;
        wait_for(RELEASED, RELEASE_LIMIT, step);

        // Hand-over to the converter
        check(dut.i_precharge == 0.0, {step, ": precharge current off after release"},
              $sformatf("%.3f mA, %s", dut.i_precharge * 1e3, outputs()));
        check(ready === 1'b0, {step, ": not ready at release"}, outputs());
        wait_for(READY_SET, SETTLE_LIMIT, step);
        settle(step);
    endtask

    task automatic sleep(input time length);
        en = 1'b0;
        #length;
        check_start("en low before the wake");
    endtask

    task automatic set_band(input int value);
        string step;

        step = $sformatf("band %0d to %0d", band, value);
        band = 5'(value);
        settle(step);
    endtask

    task automatic set_rail(input real value);
        string step;

        step = $sformatf("vdd %.1f to %.1f V", vdd, value);
        vdd = value;
        settle(step);
    endtask

    // Both references move, so that the window keeps its width
    task automatic pin(input real low, input real high, input int limit_code, input string step);
        vref_lo = low;
        vref_hi = high;
        wait_for(ALARM_SET, ALARM_LIMIT, step);
        check(code === 5'(limit_code), {step, ": code at the limit with alarm"},
              $sformatf("expected code %0d, below=%b above=%b %s", limit_code, dut.below, dut.above, outputs()));
        wait_decisions(2 * ALARM_RUNS, step);
        check(alarm === 1'b1 && ready === 1'b1, {step, ": alarm held, ready kept"}, outputs());

        vref_lo = VREF_LO;
        vref_hi = VREF_HI;
        step = {step, ", window restored"};
        wait_for(ALARM_CLEAR, ALARM_LIMIT, step);
        settle(step);
    endtask

    // SEQUENCE
    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "logic_bench: no +params=FILE");
        load(parameter_file);
        vdd     = 1.2;
        vref_lo = VREF_LO;
        vref_hi = VREF_HI;
        band    = 5'd15;
        en      = 1'b0;
        rst_n   = 1'b0;

        // First wake from reset, with the hand-over from precharge to the converter
        #2000 rst_n = 1'b1;
        #3000 wake("first wake");

        // Second wake without reset, on the low rail so that the precharge steps the code
        sleep(50000);
        vdd = 1.0;
        wake("second wake");

        // Reset two decisions after the precharge release, before ready. The change is kept
        // off the 10 ps grid of the model, so that rst_n never moves on a clock edge.
        sleep(50000);
        en = 1'b1;
        wait_for(RELEASED, RELEASE_LIMIT, "wake before reset");
        wait_decisions(2, "wake before reset");
        #5 rst_n = 1'b0;
        #40000 rst_n = 1'b1;
        wait_for(RELEASED, RELEASE_LIMIT, "wake after reset");
        wait_for(READY_SET, SETTLE_LIMIT, "wake after reset");
        settle("wake after reset");

        // Band steps
        set_band(16);
        set_band(15);
        set_band(0);
        set_band(1);
        set_band(0);
        set_band(31);
        set_band(30);
        set_band(31);
        set_band(15);

        // Rail steps
        set_rail(1.2);
        set_rail(1.0);
        set_rail(1.2);

        // Loop out of reach
        // A 2:1 converter cannot lift vlo over vdd/2, and one module cannot hold it near 0 V
        // against the VCO.
        pin(0.70, 0.75, MAX_CODE, "window above reach");
        pin(0.00, 0.05, MIN_CODE, "window below reach");

        en = 1'b0;
        #10000 finish_run();
    end

    initial begin
        #TIME_LIMIT;
        check(1'b0, "time limit", $sformatf("%.0f ns reached, %s", TIME_LIMIT / 1000.0, outputs()));
        finish_run();
    end

endmodule
