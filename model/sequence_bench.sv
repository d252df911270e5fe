// Long random burst sequences through the model, with rail steps, band steps and band jumps.
`timescale 1ps/1fs
module sequence_bench
    import model_parameters::*;
;

    localparam real STEP = 50e-12;

    real        vdd, vref_lo, vref_hi;
    logic       en, rst_n;
    logic [4:0] band;
    real        vlo, frequency, cycles, ripple;
    logic [4:0] code;
    logic       pre_en, ready, alarm, clk_cmp;

    string      parameter_file, record_file;
    int         bursts, seed, records;
    int         burst = -1;
    real        vlo_low = 1.0, vlo_high = 0.0;
    real        edges[$];

    agrilo_model #(.STEP(STEP)) dut (.*);

    // RECORDS
    // One line at every comparator clock edge, that is every 8 LO cycles. The edge time is
    // taken back to where the LO phase crossed, so that the 16-cycle average is not limited
    // by the model's time step.
    always #(STEP * 1e12) begin
        if (vlo - 0.5 * ripple < vlo_low) vlo_low = vlo - 0.5 * ripple;
        if (vlo + 0.5 * ripple > vlo_high) vlo_high = vlo + 0.5 * ripple;
    end

    always @(clk_cmp) begin
        real crossing, average;
        if (en && frequency > 0.0) begin
            crossing = $realtime * 1e-12
                       - (cycles - FIRST_CMP - 8.0 * $floor((cycles - FIRST_CMP) / 8.0)) / frequency;
            edges.push_back(crossing);
            average = 0.0;
            if (edges.size() > 2) begin
                average = 16.0 / (crossing - edges[0]);
                void'(edges.pop_front());
            end
            $fdisplay(records, "r %0d %.6e %.6e %.5f %.5f %0d %0d %0d %0d", burst, crossing, average,
                      vlo_low, vlo_high, code, pre_en, ready, alarm);
        end
        vlo_low  = 1.0;
        vlo_high = 0.0;
    end

    always @(negedge en) edges.delete();

    // STIMULUS
    task automatic wait_ns(int time_ns);
        #(time_ns * 1000);
    endtask

    initial begin
        int gap_ns, length_ns, event_ns, kind, next_band;

        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "sequence_bench: no +params=FILE");
        if (!$value$plusargs("records=%s", record_file)) $fatal(1, "sequence_bench: no +records=FILE");
        if (!$value$plusargs("bursts=%d", bursts)) $fatal(1, "sequence_bench: no +bursts=COUNT");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "sequence_bench: no +seed=NUMBER");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "sequence_bench: no +vdd=VOLTS");
        load(parameter_file);
        records = $fopen(record_file, "w");
        if (records == 0) $fatal(1, "sequence_bench: cannot write %s", record_file);

        vref_lo = 0.345;
        vref_hi = 0.395;
        band    = 5'($dist_uniform(seed, 0, 31));
        en      = 1'b0;
        rst_n   = 1'b0;
        wait_ns(2);
        rst_n = 1'b1;

        for (burst = 0; burst < bursts; burst++) begin
            // Gap with en low, and a band jump in a quarter of them
            gap_ns = $dist_uniform(seed, 30, 300);
            wait_ns(gap_ns / 2);
            if ($dist_uniform(seed, 0, 3) == 0) begin
                band = 5'($dist_uniform(seed, 0, 31));
                $fdisplay(records, "e %0d %.6e band_jump %0d", burst, $realtime * 1e-12, band);
            end
            wait_ns(gap_ns - gap_ns / 2);

            // Burst, with a rail step or a band step of one LSB after the wake in two thirds of them
            length_ns = $dist_uniform(seed, 400, 1500);
            kind      = $dist_uniform(seed, 0, 2);
            event_ns  = $dist_uniform(seed, 300, length_ns - 100);
            en = 1'b1;
            $fdisplay(records, "e %0d %.6e en_rise %0d %.3f", burst, $realtime * 1e-12, band, vdd);
            wait_ns(event_ns);
            if (kind == 1) begin
                vdd = (vdd > 1.1) ? 1.0 : 1.2;
                $fdisplay(records, "e %0d %.6e rail_step %.3f", burst, $realtime * 1e-12, vdd);
            end else if (kind == 2) begin
                next_band = (band == 0) ? 1 : (band == 31) ? 30 : band + 2 * $dist_uniform(seed, 0, 1) - 1;
                band = 5'(next_band);
                $fdisplay(records, "e %0d %.6e band_step %0d", burst, $realtime * 1e-12, band);
            end
            wait_ns(length_ns - event_ns);
            $fdisplay(records, "e %0d %.6e en_fall", burst, $realtime * 1e-12);
            en = 1'b0;
        end

        wait_ns(50);
        $fclose(records);
        $finish;
    end

endmodule
