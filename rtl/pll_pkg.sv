package pll_pkg;

    localparam int FINE_BITS     = 4;
    localparam int FRACTION_BITS = 10;
    localparam int CODE_BITS     = FINE_BITS + FRACTION_BITS;
    localparam int WORD_BITS     = 4;
    localparam int COUNT_BITS    = 11;

    typedef enum logic [1:0] {
        GEAR_TRACK   = 2'd0,
        GEAR_MIDDLE  = 2'd1,
        GEAR_ACQUIRE = 2'd2,
        GEAR_REST    = 2'd3
    } gear_t;

    // integral steps in code LSBs (1/1024 fine unit)
    localparam int STEP_TRACK   = 1;
    localparam int STEP_TRACK_SETTLE = 4;
    // 1/64 unit: at ratio 4 the fine path's latency is about ten reference cycles, and 1/32 unit over that
    // hunts past the 0.1% pair for microseconds
    localparam int STEP_MIDDLE  = 16;
    // an eighth of a unit, not the half unit first planned: the fine path reaches the ring about seven
    // reference cycles after a step, and a half unit a cycle over that delay outruns the 1% pair
    localparam int STEP_ACQUIRE = 128;
    // a stale stored code's seek, whose overshoot the midpoint of its run takes back
    localparam int STEP_SEEK    = 256;

    // proportional steps as integral code, for the hand-over at a gear shift (0.1% and 1% of f against a
    // fine unit of about 0.2%)
    localparam int MIDDLE_PROP_CODE  = 512;
    localparam int ACQUIRE_PROP_CODE = 5120;

    localparam int BAND_STEP_CODE = 12 << FRACTION_BITS;

    // hand-over windows as powers of two, so that a window's mean code and its pair's share are shifts:
    // a gear's mean code is good to about its pair's step times four over the window
    localparam int ACQUIRE_WINDOW_BITS = 5;
    localparam int MIDDLE_WINDOW_BITS  = 5;
    // after a relock pull-in the middle pair only settles the phase, with the stored code held
    localparam int RELOCK_WINDOW_BITS  = 3;
    // a stale stored code runs every gear on the lock window's length
    localparam int STALE_WINDOW_BITS   = 4;
    localparam int LOCK_WINDOW_BITS    = 4;
    // the acquisition pair alone pulls in one dco period within 25 cycles at 200 MHz (5 ns), 17 at
    // 300 MHz and 13 at 400 MHz
    localparam int PULL_IN_CYCLES_4 = 25;
    localparam int PULL_IN_CYCLES_6 = 17;
    localparam int PULL_IN_CYCLES_8 = 13;
    // the integral reaches the ring about seven reference cycles after a step
    localparam int INTEGRAL_LAG_CYCLES = 7;
    localparam int RUN_LIMIT       = 4;
    localparam int ONE_SIGN_CYCLES = 16;
    localparam int END_CYCLES      = 8;
    localparam int GEAR_TIMEOUT    = 256;

    // 0.25 us for vi at 50 MHz
    localparam int SETTLE_CYCLES = 13;
    // the ring reaches full swing within 20 ns of enable
    localparam int START_CYCLES = 1;
    localparam int SEARCH_SETTLE_CYCLES = 15;
    localparam int COUNT_CYCLES = 16;
    localparam int DEAD_CYCLES  = 8;

    localparam logic [4:0]  SEARCH_BAND = 5'd16;
    localparam logic [13:0] MID_CODE    = 14'(8 << FRACTION_BITS);
    localparam logic [13:0] CODE_MAX    = '1;

    localparam logic [1:0] RATIO_4 = 2'd0;
    localparam logic [1:0] RATIO_6 = 2'd1;
    localparam logic [1:0] RATIO_8 = 2'd2;

    function automatic logic [4:0] pull_in_cycles(input logic [1:0] ratio);
        case (ratio)
            RATIO_4: return 5'(PULL_IN_CYCLES_4);
            RATIO_6: return 5'(PULL_IN_CYCLES_6);
            default: return 5'(PULL_IN_CYCLES_8);
        endcase
    endfunction

    // error of a sweep's starting code, from the length of its run, as code: the step times (n - 7)^2 / 2n,
    // where the integral reaches the ring seven cycles late and the phase returns to zero after n calls
    function automatic logic [10:0] sweep_offset(input logic [4:0] run);
        case (run)
            5'd8: return 11'd8;
            5'd9: return 11'd28;
            5'd10: return 11'd58;
            5'd11: return 11'd93;
            5'd12: return 11'd133;
            5'd13: return 11'd177;
            5'd14: return 11'd224;
            5'd15: return 11'd273;
            5'd16: return 11'd324;
            5'd17: return 11'd376;
            5'd18: return 11'd430;
            5'd19: return 11'd485;
            5'd20: return 11'd541;
            5'd21: return 11'd597;
            5'd22: return 11'd655;
            5'd23: return 11'd712;
            5'd24: return 11'd771;
            5'd25: return 11'd829;
            5'd26: return 11'd889;
            5'd27: return 11'd948;
            5'd28: return 11'd1008;
            5'd29: return 11'd1068;
            5'd30: return 11'd1129;
            5'd31: return 11'd1189;
            default: return '0;
        endcase
    endfunction

    function automatic logic [3:0] ratio_value(input logic [1:0] ratio);
        case (ratio)
            RATIO_4: return 4'd4;
            RATIO_6: return 4'd6;
            default: return 4'd8;
        endcase
    endfunction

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
