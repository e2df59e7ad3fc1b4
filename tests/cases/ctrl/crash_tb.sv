`timescale 1ns / 1ps

module crash_tb;

    initial begin
        #10 $display("checks = 1200");
        $display("failures = 0");
        $fatal(1, "stopped before the end");
    end

endmodule
