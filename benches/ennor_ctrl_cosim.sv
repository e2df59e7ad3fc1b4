`timescale 1ns / 1ps

// d_cosim connects one input and one output vector, most significant bit first
module ennor_ctrl_cosim (
    input [10:0] inputs,
    output [8:0] outputs
);

    ennor_ctrl ctrl (
        .clk(inputs[10]),
        .rst_n(inputs[9]),
        .alive(inputs[8]),
        .load(inputs[7]),
        .code_in(inputs[6:0]),
        .fast(outputs[8]),
        .slope(outputs[7:4]),
        .curv(outputs[3:1]),
        .ready(outputs[0])
    );

endmodule
