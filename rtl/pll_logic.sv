module pll_logic (
    input  logic        ref_clk,
    input  logic        mod_clk,
    input  logic        rst_b,
    input  logic        bb,
    input  logic [2:0]  state,
    input  logic [1:0]  ratio,
    input  logic        standby,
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
    output logic        ring_enable,
    output logic        div_rst_b,
    output logic [1:0]  div_ratio,
    output logic        lock,
    output logic        cal_fail,
    output logic        ratio_error
);

    import pll_pkg::*;

    logic ref_rst_b;
    logic mod_rst_b;
    logic count_rst_b;

    pll_reset_sync ref_reset (.clk(ref_clk), .rst_b(rst_b), .rst_sync_b(ref_rst_b));
    pll_reset_sync mod_reset (.clk(mod_clk), .rst_b(rst_b), .rst_sync_b(mod_rst_b));

    // released on a falling mod_clk edge, which the band counters need
    logic count_meta;

    always_ff @(negedge mod_clk or negedge rst_b) begin
        if (!rst_b) begin
            count_meta  <= 1'b0;
            count_rst_b <= 1'b0;
        end else begin
            count_meta  <= 1'b1;
            count_rst_b <= count_meta;
        end
    end

    logic [COUNT_BITS-1:0] count;

    pll_band_count band_count (
        .ref_clk    (ref_clk),
        .ref_rst_b  (ref_rst_b),
        .mod_clk    (mod_clk),
        .count_rst_b(count_rst_b),
        .state      (state),
        .count      (count)
    );

    logic [FINE_BITS+WORD_BITS-1:0] fine_word;
    logic                           modulate;

    pll_control control (
        .clk         (ref_clk),
        .rst_b       (ref_rst_b),
        .bb          (bb),
        .ratio       (ratio),
        .standby     (standby),
        .count       (count),
        .preset_load (preset_load),
        .preset_track(preset_track),
        .preset_band (preset_band),
        .preset_code (preset_code),
        .coarse_hi_b (coarse_hi_b),
        .coarse_lo_b (coarse_lo_b),
        .fine_word   (fine_word),
        .modulate    (modulate),
        .bypass      (bypass),
        .gear        (gear),
        .ring_enable (ring_enable),
        .div_rst_b   (div_rst_b),
        .div_ratio   (div_ratio),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .ratio_error (ratio_error)
    );

    pll_fine_path fine_path (
        .ref_clk  (ref_clk),
        .ref_rst_b(ref_rst_b),
        .mod_clk  (mod_clk),
        .mod_rst_b(mod_rst_b),
        .code     (fine_word),
        .modulate (modulate),
        .fine_b   (fine_b),
        .dither_b (dither_b)
    );

endmodule
