// Window comparators: RC input filter and clocked decisions against the references.
`timescale 1ps/1fs
module window_model
    import model_parameters::*;
#(
    parameter real STEP = 10e-12
) (
    input  logic clk,
    input  real  vlo,
    input  real  vref_lo,
    input  real  vref_hi,
    output logic below,
    output logic above
);

    real filtered = 0.0;
    real trip_below, trip_above;

    // Offsets measured at the block bench references carry over to the references in use
    always @* begin
        trip_below = vref_lo + 0.5 * (trip_lo_rise + trip_lo_fall) - REF_LO;
        trip_above = vref_hi + 0.5 * (trip_hi_rise + trip_hi_fall) - REF_HI;
    end

    always #(STEP * 1e12) filtered = filtered + (vlo - filtered) * STEP / tau_filter;

    initial begin
        below = 1'b1;
        above = 1'b0;
    end

    always @(posedge clk) begin
        below <= filtered < trip_below;
        above <= filtered > trip_above;
    end

endmodule
