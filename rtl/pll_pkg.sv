package pll_pkg;

    localparam int FINE_BITS     = 4;
    localparam int FRACTION_BITS = 10;
    localparam int CODE_BITS     = FINE_BITS + FRACTION_BITS;
    localparam int WORD_BITS     = 4;

    typedef enum logic [1:0] {
        GEAR_TRACK  = 2'd0,
        GEAR_MIDDLE = 2'd1,
        GEAR_ACQUIRE = 2'd2,
        GEAR_REST   = 2'd3
    } gear_t;

    // integral steps in code LSBs (1/1024 fine unit)
    localparam int STEP_TRACK   = 1;
    localparam int STEP_MIDDLE  = 32;
    localparam int STEP_ACQUIRE = 512;

    // the middle pair's step as integral code at the typical corner (0.1% against a 0.19% unit)
    localparam int MIDDLE_PROP_CODE = 540;

    localparam int BALANCED_CYCLES = 16;
    localparam int RUN_LIMIT       = 4;
    localparam int SLIP_CYCLES     = 32;

    // 0.25 us for vi at 50 MHz
    localparam int SETTLE_CYCLES = 13;

    localparam logic [4:0]  DEFAULT_BAND = 5'd16;
    localparam logic [13:0] DEFAULT_CODE = 14'(8 << FRACTION_BITS);

    function automatic logic [2:0] thermometer3(input logic [1:0] count);
        return 3'((4'b1 << count) - 4'd1);
    endfunction

    function automatic logic [6:0] thermometer7(input logic [2:0] count);
        return 7'((8'b1 << count) - 8'd1);
    endfunction

    function automatic logic [14:0] thermometer15(input logic [3:0] count);
        return 15'((16'b1 << count) - 16'd1);
    endfunction

endpackage
