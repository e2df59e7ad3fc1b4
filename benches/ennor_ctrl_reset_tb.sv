`timescale 1ns / 1ps

module ennor_ctrl_reset_tb;

    localparam real HALF_PERIOD = 15258.789;

    reg clk;
    reg rst_n;
    reg alive;
    reg load;
    reg [6:0] code_in;
    wire fast, ready;
    wire [3:0] slope;
    wire [2:0] curv;

    ennor_ctrl dut (
        .clk(clk), .rst_n(rst_n), .alive(alive), .load(load), .code_in(code_in),
        .fast(fast), .slope(slope), .curv(curv), .ready(ready)
    );

    integer samples = 0;
    integer unknown_outputs = 0;

    task sample(input [8*32-1:0] phase);
        integer bit_index;
        integer unknown;
        reg [8:0] outputs;
        begin
            outputs = {fast, slope, curv, ready};
            unknown = 0;
            for (bit_index = 0; bit_index < 9; bit_index = bit_index + 1)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown = unknown + 1;
            if (unknown > 0)
                $display("%0s: %0d output bits unknown (%b)", phase, unknown, outputs);
            unknown_outputs = unknown_outputs + unknown;
            samples = samples + 1;
        end
    endtask

    task run_clock(input integer cycles, input [8*32-1:0] phase);
        repeat (cycles) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
            sample(phase);
        end
    endtask

    initial begin
        // clock stopped low, inputs driven
        rst_n = 1'b0;
        clk = 1'b0;
        alive = 1'b0;
        load = 1'b0;
        code_in = 7'd0;
        #1000 sample("stopped low");

        // clock stopped high
        clk = 1'b1;
        #1000 sample("stopped high");
        clk = 1'b0;

        // inputs unknown or floating, clock stopped
        alive = 1'bx;
        load = 1'bz;
        code_in = 7'bx;
        #1000 sample("stopped, inputs unknown");

        // clock running, inputs unknown, then driven
        run_clock(10, "running, inputs unknown");
        alive = 1'b1;
        load = 1'b1;
        code_in = 7'b1010101;
        run_clock(10, "running, inputs driven");

        // after release
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        run_clock(40, "released");
        load = 1'b0;
        alive = 1'b0;
        run_clock(10, "released, alive low");

        // clock stopped again in reset
        rst_n = 1'b0;
        #1000 sample("reset again");

        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
