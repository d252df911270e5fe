// Vector wrapper of dcm_ctrl for the ngspice d_cosim instance.
`timescale 1ps/1ps
module dcm_ctrl_cosim (
    input  logic [4:0] in_vec,    // {en, rst_n, clk, below, above}
    output logic [7:0] out_vec    // {mod_en[4:0], pre_en, ready, alarm}
);

    logic [4:0] code;

    // d_cosim maps the first pin of each SPICE vector to the top bit
    dcm_ctrl core (
        .clk    (in_vec[2]),
        .rst_n  (in_vec[3]),
        .en     (in_vec[4]),
        .below  (in_vec[1]),
        .above  (in_vec[0]),
        .mod_en (out_vec[7:3]),
        .code   (code),
        .pre_en (out_vec[2]),
        .ready  (out_vec[1]),
        .alarm  (out_vec[0])
    );

endmodule
