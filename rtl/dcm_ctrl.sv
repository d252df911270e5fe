// Up/down counter that sets the converter's module enables from the window comparators.
module dcm_ctrl #(
    parameter int unsigned START_CODE = 6,    // half-LSB units, 3 LSB
    parameter int unsigned MAX_CODE   = 31,
    parameter int unsigned MIN_CODE   = 1,
    parameter int unsigned QUIET_RUNS = 4      // decisions without below before the precharge is released
) (
    input  logic       clk,       // comparator clock, LO/16, decisions on its rising edge
    input  logic       rst_n,
    input  logic       en,
    input  logic       below,     // filtered vlo under vref_lo at the last decision
    input  logic       above,     // filtered vlo over vref_hi at the last decision
    output logic [4:0] mod_en,
    output logic [4:0] code,
    output logic       pre_en
);

    logic [2:0] quiet_count;
    logic       hold;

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
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            code <= 5'(START_CODE);
            hold <= 1'b0;
        end else if (below && pre_en) begin
            code <= (code > 5'(MAX_CODE - 2)) ? 5'(MAX_CODE) : code + 5'd2;
            hold <= 1'b0;
        end else if (hold) begin
            hold <= 1'b0;
        end else if (below && code < 5'(MAX_CODE)) begin
            code <= code + 5'd1;
            hold <= 1'b1;
        end else if (above && !below && code > 5'(MIN_CODE)) begin
            code <= code - 5'd1;
            hold <= 1'b1;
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

    assign mod_en = en ? code : 5'd0;

endmodule
