`timescale 1ns/1ps

module fatal_tb;
    initial begin
        $display("checks = 1");
        $display("failures = 0");
        $fatal(1, "fatal_tb: stopped");
    end
endmodule
