`timescale 1ns/1ps

module quiet_tb;
    initial
        $finish;
endmodule
