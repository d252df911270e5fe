// Reset test of dcm_ctrl: every output must be known once rst_n or en is low, and stay known.
`timescale 1ns/1ps
module logic_reset;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       below = 1'bx;
    logic       above = 1'bx;
    logic [4:0] mod_en;
    logic [4:0] code;
    logic       pre_en;
    logic       ready;
    logic       alarm;
    int         unknown = 0;
    int         checks = 0;
    int         seed = 7;

    dcm_ctrl dut (.*);

    task automatic check(input string step);
        logic [12:0] outputs;
        outputs = {mod_en, code, pre_en, ready, alarm};
        checks++;
        for (int bit_index = 0; bit_index < 13; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("unknown output bit %0d at %0t ns (%s): mod_en=%b code=%b pre_en=%b ready=%b alarm=%b",
                         bit_index, $time, step, mod_en, code, pre_en, ready, alarm);
            end
        end
    endtask

    task automatic decisions(input int count, input string step);
        repeat (count) begin
            below = $urandom(seed) % 3 == 0;
            above = !below && $urandom(seed) % 3 == 0;
            #3 clk = 1'b1;
            #3 clk = 1'b0;
            check(step);
        end
    endtask

    initial begin
        // POWER-UP
        // Every input is unknown until the supplies come up, then both clears are asserted
        // while the clock and the comparator outputs stay unknown.
        #0.5 rst_n = 1'b0;
        en = 1'b0;
        #1 check("power-up, rst_n and en low");
        rst_n = 1'b1;
        #1 check("power-up, en low");

        // FIRST WAKE
        clk = 1'b0;
        en = 1'b1;
        #1 check("en raised");
        decisions(200, "first wake");

        // EN LOW WHILE THE CLOCK STOPS HIGH
        #3 clk = 1'b1;
        below = 1'bx;
        above = 1'bx;
        #1 en = 1'b0;
        #1 check("en low, clock stopped high");
        clk = 1'bx;
        #1 check("en low, clock unknown");

        // SECOND WAKE WITHOUT RESET
        clk = 1'b0;
        en = 1'b1;
        #1 check("second wake");
        decisions(200, "second wake");

        // RESET DURING A WAKE
        rst_n = 1'b0;
        #1 check("rst_n low while running");
        below = 1'bx;
        #3 clk = 1'b1;
        #3 clk = 1'b0;
        #1 check("rst_n low, clocked with unknown below");
        rst_n = 1'b1;
        decisions(200, "after reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
