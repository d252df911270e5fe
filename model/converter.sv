// 2:1 switched-capacitor converter: binary-weighted modules, each an output resistance by code.
`timescale 1ps/1fs
module converter_model
    import model_parameters::*;
(
    input  logic       running,     // divider clocking the phase generators
    input  logic [4:0] mod_en,
    input  real        vdd,
    input  real        vlo,
    input  real        frequency,   // LO, four times the switching frequency
    output real        current,     // A, into vlo
    output real        ripple       // V, peak to peak on vlo
);

    real slow_share;
    real slow_part;
    real scale;
    real conductance;

    // The slow-switching part of the output resistance goes with 1/f_sw and the rest does not.
    // Two runs of the whole converter at different LO frequencies split the two.
    always @* begin
        slow_part  = (rout_full_low - rout_full_high) / (F_CONVERTER / 2.2e9 - F_CONVERTER / 2.7e9);
        slow_share = slow_part / (rout_full_low - slow_part * (F_CONVERTER / 2.2e9 - 1.0));
        if (slow_share < 0.0) slow_share = 0.0;
        if (slow_share > 1.0) slow_share = 1.0;

        scale = (frequency > 0.0) ? slow_share * F_CONVERTER / frequency + 1.0 - slow_share : 0.0;
        conductance = 0.0;
        for (int k = 0; k < 5; k++)
            if (mod_en[k] && scale > 0.0) conductance = conductance + 1.0 / (rout_module[k] * scale);

        current = running ? (0.5 * vdd - vlo) * conductance : 0.0;

        // Four phases put the ripple at the LO frequency, one charge packet each LO period
        ripple = (frequency > 0.0) ? ripple_factor * current / (c_out * frequency) : 0.0;
    end

endmodule
