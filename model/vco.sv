// Class-D VCO: LO frequency and supply current from vlo and the band code.
`timescale 1ps/1fs
module vco_model
    import model_parameters::*;
#(
    parameter real STEP = 10e-12
) (
    input  logic       running,     // tank oscillating
    input  logic [4:0] band,
    input  real        vlo,
    output real        frequency,   // Hz, zero while the tank is idle
    output real        current      // A, drawn from vlo
);

    real share;
    real vlo_slow;      // vlo as the core's slow bias nodes see it
    real swing = 0.0;   // share of the settled swing
    real f_at[3];
    real i_at[3];
    real f_point, i_point;
    int  segment;

    // The frequency follows a vlo step at once by the fast pushing, and then settles to the
    // static pushing as the core's bias nodes catch up with the new level.
    // The swing builds up after the kick, and the tank's current with it
    always #(STEP * 1e12)
        if (running) begin
            vlo_slow = vlo_slow + (vlo - vlo_slow) * STEP / tau_push;
            swing    = swing + (1.0 - swing) * STEP / t_build;
        end else begin
            vlo_slow = vlo;
            swing    = 0.0;
        end

    // The bank adds capacitance in proportion to the code, so 1/f^2 is linear in it.
    // The current is interpolated linearly in the code.
    always @* begin
        share = band / 31.0;
        for (int k = 0; k < 3; k++) begin
            f_at[k] = 1.0 / $sqrt((1.0 - share) / (f_band0[k] * f_band0[k]) + share / (f_band31[k] * f_band31[k]));
            i_at[k] = (1.0 - share) * i_band0[k] + share * i_band31[k];
        end

        // Piecewise linear in vlo, extended from the end segments
        segment = (vlo_slow < vlo_points[1]) ? 0 : 1;
        f_point = f_at[segment] + (f_at[segment + 1] - f_at[segment]) * (vlo_slow - vlo_points[segment])
                  / (vlo_points[segment + 1] - vlo_points[segment]) + push_fast * (vlo - vlo_slow);
        segment = (vlo < vlo_points[1]) ? 0 : 1;
        i_point = i_at[segment] + (i_at[segment + 1] - i_at[segment]) * (vlo - vlo_points[segment])
                  / (vlo_points[segment + 1] - vlo_points[segment]);

        // Under the window the Class-D current falls in proportion to vlo
        if (vlo < vlo_points[0]) i_point = i_at[0] * vlo / vlo_points[0];

        frequency = running ? f_point : 0.0;
        current   = running ? i_idle * vlo / vlo_points[0] + swing * (i_point - i_idle * vlo / vlo_points[0])
                            : i_idle * vlo / vlo_points[0];
        if (current < 0.0) current = 0.0;
    end

endmodule
