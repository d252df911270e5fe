// Real-number model of the Agrilo loop around the DCM logic of the macro.
`timescale 1ps/1fs
module agrilo_model
    import model_parameters::*;
#(
    parameter real STEP = 10e-12
) (
    input  real        vdd,
    input  logic       en,
    input  logic       rst_n,
    input  logic [4:0] band,
    input  real        vref_lo,
    input  real        vref_hi,
    output real        vlo,
    output real        frequency,   // LO, Hz
    output real        cycles,      // LO cycles since en rose
    output real        ripple,      // V, peak to peak on vlo
    output logic [4:0] code,
    output logic       pre_en,
    output logic       ready,
    output logic       alarm,
    output logic       clk_cmp      // LO/16
);

    // The tank rings on from vlo after en falls, until vlo is spent
    localparam real V_RING_STOP = 0.1;

    logic       start;
    logic       running = 1'b0;
    logic       clocked;
    logic       below, above;
    logic [4:0] mod_en;
    real        i_vco, i_converter, i_precharge;

    // BLOCKS
    vco_model #(.STEP(STEP)) vco (
        .running   (running),
        .band      (band),
        .vlo       (vlo),
        .frequency (frequency),
        .current   (i_vco)
    );

    converter_model converter (
        .running   (clocked),
        .mod_en    (mod_en),
        .vdd       (vdd),
        .vlo       (vlo),
        .frequency (frequency),
        .current   (i_converter),
        .ripple    (ripple)
    );

    window_model #(.STEP(STEP)) window (
        .clk     (clk_cmp),
        .vlo     (vlo),
        .vref_lo (vref_lo),
        .vref_hi (vref_hi),
        .below   (below),
        .above   (above)
    );

    startup_model #(.STEP(STEP)) startup (
        .en      (en),
        .pre_en  (pre_en),
        .vlo     (vlo),
        .vref_lo (vref_lo),
        .current (i_precharge),
        .start   (start)
    );

    dcm_ctrl logic_core (
        .clk    (clk_cmp),
        .rst_n  (rst_n),
        .en     (en),
        .below  (below),
        .above  (above),
        .mod_en (mod_en),
        .code   (code),
        .pre_en (pre_en),
        .ready  (ready),
        .alarm  (alarm)
    );

    // DIVIDER
    // The converter switches from the first edge of I.
    assign clocked = running && en && cycles >= FIRST_I;
    assign clk_cmp = running && en && cycles >= FIRST_CMP
                     && ($floor((cycles - FIRST_CMP) / 8.0) - 2.0 * $floor((cycles - FIRST_CMP) / 16.0)) < 0.5;

    // LO SUPPLY
    initial begin
        vlo    = 0.0;
        cycles = 0.0;
    end

    // The divider restarts from its resting state at every wake, even on a tank that still rings
    always @(posedge en) cycles = 0.0;

    always @(posedge start) running = 1'b1;

    always #(STEP * 1e12) begin
        vlo = vlo + (i_converter + i_precharge - i_vco) * STEP / c_out;
        if (vlo < 0.0) vlo = 0.0;
        if (running) cycles = cycles + frequency * STEP;
        if (running && !en && vlo < V_RING_STOP) running = 1'b0;
    end

endmodule
