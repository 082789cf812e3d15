// Controller for the ngspice co-simulation

`timescale 1ns/1ps

// Pack the ports into one input and one output vector in the order of the
// deck's node lists. The vectors count upwards because d_cosim gives the
// first node of a list to the leftmost bit.
module pa_ctrl_cosim (
    input  logic [0:4] ctrl_in,
    output logic [0:2] ctrl_out
);

    pa_ctrl ctrl (
        .clk(ctrl_in[0]),
        .rst_n(ctrl_in[1]),
        .tx_en(ctrl_in[2]),
        .test_en(ctrl_in[3]),
        .supply_step(ctrl_in[4]),
        .pa_en(ctrl_out[0]),
        .det_en(ctrl_out[1]),
        .det_ready(ctrl_out[2])
    );

endmodule
