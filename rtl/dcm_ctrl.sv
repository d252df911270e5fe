// Up/down counter that sets the converter's module enables from the window comparators.
module dcm_ctrl #(
    parameter int unsigned START_CODE = 6,    // half-LSB units, 3 LSB
    parameter int unsigned MAX_CODE   = 31,
    parameter int unsigned MIN_CODE   = 1,
    parameter int unsigned QUIET_RUNS = 4,     // decisions without below before the precharge is released
    parameter int unsigned READY_RUNS = 8,     // decisions without a code step before ready
    parameter int unsigned ALARM_RUNS = 8      // decisions pinned at a code limit before alarm
) (
    input  logic       clk,       // comparator clock, LO/16, decisions on its rising edge
    input  logic       rst_n,
    input  logic       en,
    input  logic       below,     // filtered vlo under vref_lo at the last decision
    input  logic       above,     // filtered vlo over vref_hi at the last decision
    output logic [4:0] mod_en,
    output logic [4:0] code,
    output logic       pre_en,
    output logic       ready,     // precharge released and the code steady, until en falls
    output logic       alarm      // code pinned at a limit while vlo stays outside the window
);

    logic [2:0] quiet_count;
    logic [3:0] steady_count;
    logic [3:0] pinned_count;
    logic [4:0] wake_code;
    logic [4:0] below_code;
    logic [4:0] above_code;
    logic [4:0] next_code;
    logic       hold;
    logic       below_hold;
    logic       above_hold;
    logic       below_steps;
    logic       above_steps;
    logic       next_hold;
    logic       steps;
    logic       stepped;
    logic       pinned_last;
    logic       can_up;
    logic       can_down;
    logic       pinned;

    // Both en low and rst_n low reload the start state. The clock stops with the LO
    // while en is low, so en acts asynchronously and every wake starts like the first.
    wire clear_n = rst_n & en;

    // The comparators decide on the rising edge and hold their result in a latch, so the
    // counter takes it on the falling edge, half a period later rather than a whole one.
    // While the precharge is still armed after a wake, a decision below the window steps a
    // whole LSB. Afterwards every step is half an LSB, and a step is followed by one clock
    // without a step, so that the converter's output settles before the next decision counts.
    // At the low codes of the fast corners the output takes longer than one clock period to
    // settle, and a step at every clock overshot by two to three codes.

    // ACQUISITION AND TRACKING
    // The comparator results arrive late in the half period, so the next state is worked out
    // for each decision from the registers alone, and below and above only select it. The
    // selection is a module of its own that synthesis keeps, because otherwise it merges the
    // selection back into the adders and the comparator results pass four gates, not two.
    assign can_up    = code < 5'(MAX_CODE);
    assign can_down  = code > 5'(MIN_CODE);
    assign wake_code = (code > 5'(MAX_CODE - 2)) ? 5'(MAX_CODE) : code + 5'd2;

    always_comb begin
        if (pre_en) begin
            below_code = wake_code;
            below_hold = 1'b0;
        end else if (hold || !can_up) begin
            below_code = code;
            below_hold = 1'b0;
        end else begin
            below_code = code + 5'd1;
            below_hold = 1'b1;
        end

        if (hold || !can_down) begin
            above_code = code;
            above_hold = 1'b0;
        end else begin
            above_code = code - 5'd1;
            above_hold = 1'b1;
        end

        below_steps = below_code != code;
        above_steps = above_code != code;
    end

    dcm_select #(.WIDTH(7)) select (
        .below      (below),
        .above      (above),
        .when_below ({below_code, below_hold, below_steps}),
        .when_above ({above_code, above_hold, above_steps}),
        .otherwise  ({code, 1'b0, 1'b0}),
        .result     ({next_code, next_hold, steps})
    );

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            code <= 5'(START_CODE);
            hold <= 1'b0;
        end else begin
            code <= next_code;
            hold <= next_hold;
        end
    end

    // PRECHARGE RELEASE
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            quiet_count <= '0;
            pre_en      <= 1'b1;
        end else if (below) begin
            quiet_count <= '0;
        end else if (quiet_count < 3'(QUIET_RUNS)) begin
            quiet_count <= quiet_count + 3'd1;
            if (quiet_count == 3'(QUIET_RUNS - 1)) pre_en <= 1'b0;
        end
    end

    // STATUS
    // The status counters work from the last decision's step and limit, registered, so that
    // the comparator results stay off their paths. Both outputs come one decision later.
    assign pinned = below ? !can_up : above && !can_down;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            stepped     <= 1'b0;
            pinned_last <= 1'b0;
        end else begin
            stepped     <= steps;
            pinned_last <= pinned;
        end
    end

    // Ready is sticky until en falls, so that a later one-LSB correction does not drop it.
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            steady_count <= '0;
            ready        <= 1'b0;
        end else if (stepped || pre_en) begin
            steady_count <= '0;
        end else if (steady_count < 4'(READY_RUNS)) begin
            steady_count <= steady_count + 4'd1;
            if (steady_count == 4'(READY_RUNS - 1)) ready <= 1'b1;
        end
    end

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            pinned_count <= '0;
            alarm        <= 1'b0;
        end else if (!pinned_last) begin
            pinned_count <= '0;
            alarm        <= 1'b0;
        end else if (pinned_count < 4'(ALARM_RUNS)) begin
            pinned_count <= pinned_count + 4'd1;
            if (pinned_count == 4'(ALARM_RUNS - 1)) alarm <= 1'b1;
        end
    end

    assign mod_en = en ? code : 5'd0;

endmodule

// Late select of the next state by the comparator results.
(* keep_hierarchy *)
module dcm_select #(
    parameter int unsigned WIDTH = 1
) (
    input  logic             below,
    input  logic             above,
    input  logic [WIDTH-1:0] when_below,
    input  logic [WIDTH-1:0] when_above,
    input  logic [WIDTH-1:0] otherwise,
    output logic [WIDTH-1:0] result
);

    assign result = below ? when_below : above ? when_above : otherwise;

endmodule
