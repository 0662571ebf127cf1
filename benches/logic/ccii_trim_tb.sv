`timescale 1ns/1ps

module ccii_trim_tb;

    localparam real HALF_PERIOD_NS = 50.0;
    localparam real TRIM_LIMIT_NS  = 2000.0;
    localparam real STOP_NS        = 1000.0;
    localparam real LOAD_KOHM      = 4.0;
    localparam real STEP_UA        = 0.5;
    localparam real EPSILON_UA     = 1.0 / 1024;
    localparam int  BITS           = 6;
    localparam int  RESET_CODE     = 32;
    localparam int  HOLD_EDGES     = 12;
    localparam int  WAIT_EDGES     = 40;
    localparam int  SHOWN          = 20;

    // two synchronizer edges, nine settling edges, one edge to enable the strobe, then six decisions
    localparam int  DONE_EDGE      = 18;

    // power-good may rise with the supplies, and the core and the DAC's sink settle up to 1 us later
    localparam real FIRST_STROBE_NS = 1150.0;

    // settling of 4 kohm and 0.5 pF to well under an LSB, with margin for the level shifters
    localparam real SETTLE_NS      = 10.0;

    logic       clk           = 1'b0;
    logic       pgood         = 1'b0;
    logic       clock_running = 1'b1;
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

    ccii_channel_model channel (
        .code     (code),
        .strobe   (strobe),
        .decision (decision)
    );

    // the expected codes are computed here from the channel's settings, not from its functions
    int  seed = 11;

    real boundary_comparator_mv [2] = '{0.0, 1.5};
    int  boundary_levels [13]       = '{0, 1, 2, 15, 16, 17, 31, 32, 33, 47, 48, 62, 63};
    real rise_phases_ns [8]         = '{13.0, 27.0, 38.0, 61.0, 74.0, 89.0, 1.0, 99.0};
    real drop_phases_ns [4]         = '{15.0, 43.0, 62.0, 86.0};

    int    checks;
    int    failures;
    string label;
    int    run_index;

    int         edges;
    int         strobes;
    int         done_edge;
    realtime    pgood_time;
    realtime    done_time;
    realtime    code_time;
    logic [5:0] trials [BITS];
    logic       settled;
    logic       frozen;

    always #(HALF_PERIOD_NS)
        if (clock_running)
            clk = ~clk;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= SHOWN)
                $display("check failed at %0.1f ns, %s: %s", $realtime, label, what);
        end
    endtask

    // monitors
    always @(posedge pgood) begin
        edges      = 0;
        strobes    = 0;
        done_edge  = -1;
        pgood_time = $realtime;
    end

    always @(posedge clk)
        if (pgood)
            edges++;

    always @(posedge done) begin
        done_edge = edges;
        done_time = $realtime;
    end

    always @(code)
        code_time = $realtime;

    always @(posedge strobe) begin
        check(pgood === 1'b1 && done === 1'b0, "strobe outside the search");
        check($realtime - code_time >= SETTLE_NS, "trial code changed too close to the strobe");
        if (strobes == 0)
            check($realtime - pgood_time >= FIRST_STROBE_NS,
                  $sformatf("first strobe %0.1f ns after pgood, before the channel settles", $realtime - pgood_time));
        if (strobes < BITS)
            trials[strobes] = code;
        strobes++;
    end

    always @(code or done)
        if (settled)
            check(1'b0, $sformatf("code %0d, done %b moved while held", code, done));

    always @(code or strobe_enable or strobe or done)
        if (frozen)
            check(1'b0, "an output moved while the clock was stopped");

    // expected results
    function automatic real dac_ua(input int level);
        dac_ua = (level - RESET_CODE) * STEP_UA;
        for (int k = 1; k <= level; k++)
            dac_ua += channel.step_error_ua[k];
    endfunction

    function automatic real threshold_ua();
        threshold_ua = channel.comparator_offset_mv / LOAD_KOHM;
    endfunction

    function automatic int scanned_code(input real offset_ua);
        scanned_code = 0;
        for (int level = 0; level < 64; level++)
            if (offset_ua + dac_ua(level) <= threshold_ua())
                scanned_code = level;
    endfunction

    function automatic logic [5:0] expected_trial(input int result, input int index);
        int bit_index;
        bit_index = BITS - 1 - index;
        expected_trial = (result & ~((1 << (bit_index + 1)) - 1)) | (1 << bit_index);
    endfunction

    function automatic bit within_one_step(input real offset_ua, input int level);
        real residual_ua;
        residual_ua = offset_ua + dac_ua(level) - threshold_ua();
        if (level == 63)
            within_one_step = residual_ua <= 0.0;
        else if (level == 0 && residual_ua > 0.0)
            within_one_step = 1'b1;
        else
            within_one_step = residual_ua <= 0.0 && offset_ua + dac_ua(level + 1) - threshold_ua() > 0.0;
    endfunction

    // channel settings
    task automatic set_comparator(input real offset_mv);
        channel.comparator_offset_mv = offset_mv;
    endtask

    task automatic set_step_errors(input real spread_ua);
        for (int k = 1; k <= 63; k++) begin
            channel.step_error_ua[k] = spread_ua * ($random(seed) % 1000) / 1000.0;
        end
    endtask

    // one search
    task automatic raise_pgood(input real offset_ua);
        channel.offset_ua = offset_ua;
        label = $sformatf("offset %0.4f uA, comparator %0.3f mV", offset_ua, channel.comparator_offset_mv);
        @(posedge clk);
        #(rise_phases_ns[run_index % $size(rise_phases_ns)]);
        pgood = 1'b1;
        run_index++;
    endtask

    task automatic check_reset(input string when);
        check(code === RESET_CODE && strobe_enable === 1'b0 && strobe === 1'b0 && done === 1'b0,
              $sformatf("code %0d, strobe_enable %b, strobe %b, done %b %s", code, strobe_enable, strobe, done, when));
    endtask

    task automatic drop_pgood(input real after_ns);
        #(after_ns);
        pgood = 1'b0;
        #1;
        check_reset("at once after pgood fell");
        repeat (3) begin
            @(posedge clk);
            #1;
            check_reset("while pgood is low");
        end
    endtask

    task automatic finish(input real offset_ua, input int expected, input bit timed);
        logic [5:0] result;
        int         waited;

        waited = 0;
        while (done !== 1'b1 && waited < WAIT_EDGES) begin
            @(posedge clk);
            #1;
            waited++;
        end
        check(done === 1'b1, "done never rose");
        check(done_edge == DONE_EDGE, $sformatf("done at edge %0d after pgood, expected %0d", done_edge, DONE_EDGE));
        if (timed)
            check(done_time - pgood_time <= TRIM_LIMIT_NS,
                  $sformatf("done %0.1f ns after pgood, limit %0.1f", done_time - pgood_time, TRIM_LIMIT_NS));

        result = code;
        check(result === expected, $sformatf("code %0d, expected %0d", result, expected));
        check(within_one_step(offset_ua, result), $sformatf("residual of code %0d is not within one step", result));
        check(strobes == BITS, $sformatf("%0d strobes, expected %0d", strobes, BITS));
        for (int index = 0; index < BITS && index < strobes; index++)
            check(trials[index] === expected_trial(expected, index),
                  $sformatf("trial %0d was %0d, expected %0d", index, trials[index], expected_trial(expected, index)));

        // the comparator would now clear every bit, so any further strobe shows
        channel.offset_ua = 40.0;
        settled = 1'b1;
        repeat (HOLD_EDGES) begin
            @(posedge clk);
            #1;
            check(code === result && done === 1'b1 && strobe_enable === 1'b0 && strobes == BITS,
                  "code, done or strobe moved after done");
        end
        settled = 1'b0;

        drop_pgood(drop_phases_ns[run_index % 4]);
    endtask

    task automatic search(input real offset_ua);
        raise_pgood(offset_ua);
        finish(offset_ua, scanned_code(offset_ua), 1'b1);
    endtask

    task automatic sweep(input real first_ua, input real last_ua, input real step_ua);
        for (int index = 0; first_ua + index * step_ua <= last_ua; index++)
            search(first_ua + index * step_ua);
    endtask

    // offsets at a code boundary
    task automatic boundary(input int level);
        real at_ua;
        at_ua = threshold_ua() - dac_ua(level);

        raise_pgood(at_ua);
        finish(at_ua, level, 1'b1);

        raise_pgood(at_ua - EPSILON_UA);
        finish(at_ua - EPSILON_UA, level, 1'b1);

        raise_pgood(at_ua + EPSILON_UA);
        finish(at_ua + EPSILON_UA, level > 0 ? level - 1 : 0, 1'b1);
    endtask

    // pgood dropped mid-search
    task automatic interrupt(input int after_edges, input bit clock_high, input real offset_ua, input real again_ua);
        raise_pgood(offset_ua);
        repeat (after_edges)
            @(posedge clk);
        drop_pgood(clock_high ? 20.0 : 70.0);
        raise_pgood(again_ua);
        finish(again_ua, scanned_code(again_ua), 1'b1);
    endtask

    task automatic glitch(input int after_edges, input real offset_ua);
        raise_pgood(offset_ua);
        repeat (after_edges)
            @(posedge clk);
        #30;
        pgood = 1'b0;
        #1;
        check_reset("at once after a short pgood drop");
        #4;
        pgood = 1'b1;
        finish(offset_ua, scanned_code(offset_ua), 1'b1);
    endtask

    task automatic freeze_clock(input real length_ns);
        logic [5:0] code_before;
        logic [3:0] flags_before;

        clock_running = 1'b0;
        code_before   = code;
        flags_before  = {strobe_enable, strobe, done, clk};
        frozen        = 1'b1;
        #(length_ns);
        frozen = 1'b0;
        check(code === code_before && {strobe_enable, strobe, done, clk} === flags_before,
              "outputs differ after the clock stop");
        clock_running = 1'b1;
    endtask

    // clock stopped mid-search
    task automatic stop_clock(input int after_edges, input bit clock_high, input real offset_ua);
        raise_pgood(offset_ua);
        repeat (after_edges)
            @(posedge clk);
        #(clock_high ? 10.0 : 60.0);
        freeze_clock(STOP_NS);
        finish(offset_ua, scanned_code(offset_ua), 1'b0);
    endtask

    task automatic rise_while_stopped(input real offset_ua);
        @(posedge clk);
        #20;
        clock_running = 1'b0;
        channel.offset_ua = offset_ua;
        label = $sformatf("offset %0.4f uA, pgood rising with the clock stopped", offset_ua);
        #15;
        pgood = 1'b1;
        #5;
        frozen = 1'b1;
        #(STOP_NS);
        frozen = 1'b0;
        check_reset("while the clock was stopped");
        clock_running = 1'b1;
        finish(offset_ua, scanned_code(offset_ua), 1'b0);
    endtask

    initial begin
        checks    = 0;
        failures  = 0;
        run_index = 0;
        settled   = 1'b0;
        frozen    = 1'b0;
        label     = "power-up";
        set_comparator(0.0);
        set_step_errors(0.0);

        repeat (3)
            @(posedge clk);
        #1;
        check_reset("before the first search");

        // whole range, ideal channel
        sweep(-20.0, 20.0, 0.3);

        // comparator offsets and step errors
        set_step_errors(0.2);
        set_comparator(1.5);
        sweep(-18.0, 18.0, 0.7);
        set_comparator(-2.0);
        sweep(-18.0, 18.0, 0.7);

        // code boundaries, ideal dac
        set_step_errors(0.0);
        foreach (boundary_comparator_mv[c]) begin
            set_comparator(boundary_comparator_mv[c]);
            foreach (boundary_levels[k])
                boundary(boundary_levels[k]);
        end

        // pgood dropped, then a new search
        set_comparator(0.75);
        for (int after_edges = 1; after_edges <= DONE_EDGE; after_edges++) begin
            interrupt(after_edges, 1'b1, 7.3, -4.1);
            interrupt(after_edges, 1'b0, -11.2, 2.6);
        end
        glitch(2, 5.45);
        glitch(6, -9.05);

        // clock stopped with pgood high
        for (int after_edges = 1; after_edges < DONE_EDGE; after_edges++) begin
            stop_clock(after_edges, 1'b1, 3.35);
            stop_clock(after_edges, 1'b0, -13.6);
        end
        rise_while_stopped(0.8);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench must not pass, so simulated time is bounded
    initial begin
        #5ms;
        $fatal(1, "ccii_trim_tb: simulated time ran out");
    end

endmodule
