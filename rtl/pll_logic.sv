module pll_logic (
    input  logic        ref_clk,
    input  logic        mod_clk,
    input  logic        rst_b,
    input  logic        bb,
    input  logic [2:0]  state,
    input  logic [1:0]  ratio,
    input  logic        preset_load,
    input  logic        preset_track,
    input  logic [4:0]  preset_band,
    input  logic [13:0] preset_code,
    output logic [2:0]  coarse_hi_b,
    output logic [6:0]  coarse_lo_b,
    output logic [14:0] fine_b,
    output logic        dither_b,
    output logic        bypass,
    output logic [1:0]  gear,
    output logic        div_rst_b,
    output logic        lock,
    output logic        cal_fail
);

    import pll_pkg::*;

    logic ref_rst_b;
    logic mod_rst_b;

    pll_reset_sync ref_reset (.clk(ref_clk), .rst_b(rst_b), .rst_sync_b(ref_rst_b));
    pll_reset_sync mod_reset (.clk(mod_clk), .rst_b(rst_b), .rst_sync_b(mod_rst_b));

    // sequencer and loop filter
    logic [4:0]  band;
    logic [13:0] code;
    logic        modulate;

    pll_loop loop (
        .clk         (ref_clk),
        .rst_b       (ref_rst_b),
        .bb          (bb),
        .preset_load (preset_load),
        .preset_track(preset_track),
        .preset_band (preset_band),
        .preset_code (preset_code),
        .band        (band),
        .code        (code),
        .gear        (gear),
        .bypass      (bypass),
        .modulate    (modulate),
        .div_rst_b   (div_rst_b),
        .lock        (lock)
    );

    // band thermometer, active low
    // band moves only on a band hop, and the network's 60 ns pole hides a decode glitch
    assign coarse_hi_b = ~thermometer3(band[4:3]);
    assign coarse_lo_b = ~thermometer7(band[2:0]);

    // fine code and dither word cross together
    // straps give the reset code, so the units hold the preset from reset onward
    logic [13:0] reset_code;

    assign reset_code = preset_load ? preset_code : DEFAULT_CODE;

    pll_fine_path fine_path (
        .ref_clk   (ref_clk),
        .ref_rst_b (ref_rst_b),
        .mod_clk   (mod_clk),
        .mod_rst_b (mod_rst_b),
        .code      (code[13:FRACTION_BITS - WORD_BITS]),
        .reset_code(reset_code[13:FRACTION_BITS - WORD_BITS]),
        .modulate  (modulate),
        .fine_b    (fine_b),
        .dither_b  (dither_b)
    );

    // band search comes with the sequencer
    assign cal_fail = 1'b0;

    logic unused;
    assign unused = ^{state, ratio, code[FRACTION_BITS-WORD_BITS-1:0], reset_code[FRACTION_BITS-WORD_BITS-1:0]};

endmodule
