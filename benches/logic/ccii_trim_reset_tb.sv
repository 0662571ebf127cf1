`timescale 1ns/1ps

module ccii_trim_reset_tb;

    localparam real HALF_PERIOD_NS = 50.0;
    localparam int  RUN_EDGES      = 20;
    localparam int  SHOWN          = 20;

    logic       clk = 1'b0;
    logic       pgood;
    logic       decision;
    logic [5:0] code;
    logic       strobe_enable;
    logic       strobe;
    logic       done;

    ccii_trim trim (
        .clk           (clk),
        .pgood         (pgood),
        .decision      (decision),
        .code          (code),
        .strobe_enable (strobe_enable),
        .strobe        (strobe),
        .done          (done)
    );

    // the comparator model powers up with an unknown decision as well
    ccii_channel_model channel (
        .code     (code),
        .strobe   (strobe),
        .decision (decision)
    );

    int    samples  = 0;
    int    unknowns = 0;
    logic  watching = 1'b0;
    string phase    = "power-up";

    always #(HALF_PERIOD_NS)
        clk = ~clk;

    task automatic sample(input string when);
        samples++;
        if ($isunknown({code, strobe_enable, strobe, done})) begin
            unknowns++;
            if (unknowns <= SHOWN)
                $display("unknown output at %0.1f ns, %s, %s: code %b, strobe_enable %b, strobe %b, done %b",
                         $realtime, phase, when, code, strobe_enable, strobe, done);
        end
    endtask

    // a sample in each phase
    always @(posedge clk)
        if (watching) begin
            #(HALF_PERIOD_NS / 2);
            sample("clock high");
        end

    always @(negedge clk)
        if (watching) begin
            #(HALF_PERIOD_NS / 2);
            sample("clock low");
        end

    // and on every output change, 1 ps late so that every flop of the edge has been updated
    always @(code or strobe_enable or strobe or done)
        if (watching) begin
            #0.001;
            sample("after a change");
        end

    task automatic run_to_done(input string name);
        phase = name;
        repeat (RUN_EDGES)
            @(posedge clk);
        #1;
        // an unknown done is counted by the samples, a done still low leaves the test short of its end
        if (done === 1'b0)
            $fatal(1, "ccii_trim_reset_tb: done did not rise %s", name);
    endtask

    initial begin
        // pgood is unresolved during the supply ramp while the clock already runs
        pgood = 1'bx;
        repeat (3)
            @(posedge clk);
        #30;
        if (!($isunknown(code) && $isunknown(strobe_enable) && $isunknown(done)))
            $fatal(1, "ccii_trim_reset_tb: outputs were known before any reset, so the test proves nothing");

        // first edge of pgood
        pgood = 1'b0;
        phase = "pgood low after power-up";
        #0.001;
        watching = 1'b1;
        sample("at the first pgood edge");
        repeat (5)
            @(posedge clk);

        #37;
        pgood = 1'b1;
        run_to_done("in the first search");

        // pgood low after done
        #20;
        pgood = 1'b0;
        phase = "pgood low after done";
        repeat (3)
            @(posedge clk);
        #64;
        pgood = 1'b1;
        phase = "second search";

        // pgood low in mid-search, strobe high
        repeat (14)
            @(posedge clk);
        #71;
        pgood = 1'b0;
        phase = "pgood low in mid-search";
        repeat (3)
            @(posedge clk);
        #58;
        pgood = 1'b1;
        run_to_done("in the third search");

        #60;
        pgood = 1'b0;
        phase = "pgood low after the third search";
        repeat (3)
            @(posedge clk);
        #1;

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "ccii_trim_reset_tb: simulated time ran out");
    end

endmodule
