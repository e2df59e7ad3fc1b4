`timescale 1ns / 1ps

// d_cosim connects one input and one output vector, most significant bit first
// fast leaves inverted, because d_cosim gives every output as 0 at the operating point and
// fast must be 1 from time zero; ctrl.inc inverts it back
module ennor_ctrl_cosim (
    input [10:0] inputs,
    output [8:0] outputs
);

    wire fast;

    ennor_ctrl ctrl (
        .clk(inputs[10]),
        .rst_n(inputs[9]),
        .alive(inputs[8]),
        .load(inputs[7]),
        .code_in(inputs[6:0]),
        .fast(fast),
        .slope(outputs[7:4]),
        .curv(outputs[3:1]),
        .ready(outputs[0])
    );

    assign outputs[8] = ~fast;

endmodule
