`timescale 1ns / 1ps

module ennor_ctrl_clock_gate (
    input clk,
    input enable,
    output gated_clk
);

    reg enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
