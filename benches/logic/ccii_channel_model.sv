`timescale 1ns/1ps

module ccii_channel_model (
    input  logic [5:0] code,
    input  logic       strobe,
    output logic       decision
);

    parameter real LOAD_KOHM = 4.0;
    parameter real STEP_UA   = 0.5;

    // set by the testbench
    real offset_ua            = 0.0;
    real comparator_offset_mv = 0.0;
    real step_error_ua [1:63];

    initial
        foreach (step_error_ua[k])
            step_error_ua[k] = 0.0;

    function automatic real dac_ua(input int level);
        dac_ua = -32 * STEP_UA;
        for (int k = 1; k <= level; k++)
            dac_ua += STEP_UA + step_error_ua[k];
    endfunction

    function automatic real z_mv(input int level);
        z_mv = LOAD_KOHM * (offset_ua + dac_ua(level));
    endfunction

    // the latch powers up unknown and holds its decision between strobes
    always @(posedge strobe)
        if ($isunknown(code))
            decision <= 1'bx;
        else
            decision <= z_mv(code) > comparator_offset_mv;

endmodule
