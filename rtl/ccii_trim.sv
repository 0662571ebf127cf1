`timescale 1ns/1ps

module ccii_trim (
    input  logic       clk,
    input  logic       pgood,
    input  logic       decision,
    output logic [5:0] code,
    output logic       strobe_enable,
    output logic       strobe,
    output logic       done
);

    // the core and the DAC's sink settle up to 1 us after the supplies and IREF are in
    // range, and power-good may rise as early as that, so the first strobe waits
    localparam int SETTLE_CYCLES = 9;

    logic [1:0] pgood_sync;
    logic       run;
    logic [5:0] trial;
    logic [$clog2(SETTLE_CYCLES + 1) - 1:0] settle;

    // power-good synchronizer
    always_ff @(posedge clk or negedge pgood)
        if (!pgood)
            pgood_sync <= 2'b00;
        else
            pgood_sync <= {pgood_sync[0], 1'b1};

    assign run = pgood_sync[1];

    // successive approximation
    // pgood resets it at once, and run holds it in reset synchronously, so the
    // search never sees a reset released by a flop output at its own clock edge
    // the reset code already holds the first trial, so the edges after run
    // only count the settling wait and then enable the strobe
    always_ff @(posedge clk or negedge pgood)
        if (!pgood) begin
            code          <= 6'd32;
            trial         <= 6'd32;
            settle        <= '0;
            strobe_enable <= 1'b0;
            done          <= 1'b0;
        end else if (!run) begin
            code          <= 6'd32;
            trial         <= 6'd32;
            settle        <= '0;
            strobe_enable <= 1'b0;
            done          <= 1'b0;
        end else if (!done) begin
            if (settle != SETTLE_CYCLES)
                settle <= settle + 1'b1;
            else if (!strobe_enable)
                strobe_enable <= 1'b1;
            else begin
                code  <= (decision ? code & ~trial : code) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    strobe_enable <= 1'b0;
                    done          <= 1'b1;
                end
            end
        end

    // strobe_enable changes only while clk is high, so the gate cannot glitch
    assign strobe = strobe_enable & ~clk;

endmodule
