// the logic and the behavioural divider in one library, so the model deck hands over only the dco edge;
// outputs split as in pll_logic_cosim
module pll_model_cosim (
    input  logic [27:0] din,
    output logic [31:0] dout,
    output logic [3:0]  dout_high
);

    logic       div_rst_b;
    logic [1:0] div_ratio;
    logic       fb;
    logic       mod_clk;
    logic [2:0] state;

    pll_divider divider (
        .dco      (din[0]),
        .div_rst_b(div_rst_b),
        .ratio    (div_ratio),
        .fb       (fb),
        .mod_clk  (mod_clk),
        .state    (state)
    );

    pll_logic logic_core (
        .ref_clk     (din[1]),
        .mod_clk     (mod_clk),
        .rst_b       (din[2]),
        .bb          (din[3]),
        .state       (state),
        .ratio       (din[5:4]),
        .standby     (din[6]),
        .preset_load (din[7]),
        .preset_track(din[8]),
        .preset_band (din[13:9]),
        .preset_code (din[27:14]),
        .coarse_hi_b (dout[2:0]),
        .coarse_lo_b (dout[9:3]),
        .fine_b      (dout[24:10]),
        .dither_b    (dout[25]),
        .bypass      (dout[26]),
        .gear        (dout[28:27]),
        .ring_enable (dout[29]),
        .div_rst_b   (div_rst_b),
        .div_ratio   (div_ratio),
        .lock        (dout[31]),
        .cal_fail    (dout_high[0]),
        .ratio_error (dout_high[1])
    );

    assign dout[30] = div_rst_b;
    assign dout_high[2] = fb;
    assign dout_high[3] = mod_clk;

endmodule
