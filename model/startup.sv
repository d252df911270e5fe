// Start-up: precharge of vlo up to the level detector, then a kick that starts the tank.
`timescale 1ps/1fs
module startup_model
    import model_parameters::*;
#(
    parameter real STEP = 10e-12
) (
    input  logic en,
    input  logic pre_en,
    input  real  vlo,
    input  real  vref_lo,
    output real  current,       // A, into vlo
    output logic start          // tank started, until en falls
);

    real  stop_level, restart_level;
    logic charging;
    logic kicked;
    realtime kick_time;

    // The level detector is slow, so the precharge runs on past its trip and starts again only
    // well under it. Both levels are taken where the precharge current halves, relative to
    // vref_lo.
    always @* begin
        stop_level    = vref_lo + v_detect - REF_LO;
        restart_level = vref_lo + v_restart - REF_LO;
        current = i_pre_low + (i_pre_high - i_pre_low) * (vlo - 0.15) / (0.30 - 0.15);
        if (!(en && pre_en && charging) || current < 0.0) current = 0.0;
    end

    always @(vlo or en) begin
        if (!en) charging = 1'b1;
        else if (vlo >= stop_level) charging = 1'b0;
        else if (vlo < restart_level) charging = 1'b1;
    end

    // The first time the detector finds vlo at its level, the kick fires and the tank
    // swings after the measured delay.
    initial begin
        kicked = 1'b0;
        start  = 1'b0;
    end

    always @(negedge en) begin
        kicked = 1'b0;
        start  = 1'b0;
    end

    always @(en or charging) begin
        if (en && !charging && !kicked) begin
            kicked    = 1'b1;
            kick_time = $realtime;
        end
    end

    always #(STEP * 1e12)
        if (en && kicked && !start && $realtime >= kick_time + t_kick * 1e12) start = 1'b1;

endmodule
