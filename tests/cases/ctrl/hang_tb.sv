`timescale 1ns / 1ps

module hang_tb;

    reg clk = 1'b0;

    always #10 clk = ~clk;

endmodule
