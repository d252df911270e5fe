// Wake of the model from reset, traced at every step for comparison with the transistors.
`timescale 1ps/1fs
module wake_bench
    import model_parameters::*;
;

    localparam real STEP = 10e-12;

    real        vdd, vref_lo, vref_hi;
    logic       en, rst_n;
    logic [4:0] band;
    real        vlo, frequency, cycles, ripple;
    logic [4:0] code;
    logic       pre_en, ready, alarm, clk_cmp;
    string      parameter_file, trace_file;
    int         band_value, trace, stop_ns;

    agrilo_model #(.STEP(STEP)) dut (.*);

    // STIMULUS
    // Times as in the transistor benches: rst_n rises at 2 ns and en at 5 ns
    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "wake_bench: no +params=FILE");
        if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "wake_bench: no +trace=FILE");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "wake_bench: no +vdd=VOLTS");
        if (!$value$plusargs("band=%d", band_value)) $fatal(1, "wake_bench: no +band=CODE");
        if (!$value$plusargs("stop_ns=%d", stop_ns)) stop_ns = 250;
        if (!$value$plusargs("vref_lo=%f", vref_lo)) vref_lo = 0.345;
        if (!$value$plusargs("vref_hi=%f", vref_hi)) vref_hi = 0.395;
        load(parameter_file);
        band  = 5'(band_value);
        en    = 1'b0;
        rst_n = 1'b0;
        trace = $fopen(trace_file, "w");
        if (trace == 0) $fatal(1, "wake_bench: cannot write %s", trace_file);
        $fdisplay(trace, "time vlo cycles code pre_en ready alarm ripple");
        #2000 rst_n = 1'b1;
        #3000 en = 1'b1;
        #((stop_ns - 5) * 1000 + STEP * 2e12);
        $fclose(trace);
        $finish;
    end

    // TRACE
    always #(STEP * 1e12)
        $fdisplay(trace, "%.5e %.6f %.4f %0d %0d %0d %0d %.6f", $realtime * 1e-12, vlo, cycles, code, pre_en, ready,
                  alarm, ripple);

endmodule
