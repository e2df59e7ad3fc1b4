`timescale 1ns / 1ps

module broken_tb;

    initial begin
        $display("checks = 1200")
    end

endmodule
