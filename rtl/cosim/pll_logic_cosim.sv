// vlnggen orders ports by their width class and tests bits with an int shift, so outputs past bit 31 go in
// an 8-bit vector, which it lists first: the d_cosim output list is bits 35 down to 0
module pll_logic_cosim (
    input  logic [30:0] din,
    output logic [31:0] dout,
    output logic [3:0]  dout_high
);

    pll_logic logic_core (
        .ref_clk     (din[0]),
        .mod_clk     (din[1]),
        .rst_b       (din[2]),
        .bb          (din[3]),
        .state       (din[6:4]),
        .ratio       (din[8:7]),
        .standby     (din[9]),
        .preset_load (din[10]),
        .preset_track(din[11]),
        .preset_band (din[16:12]),
        .preset_code (din[30:17]),
        .coarse_hi_b (dout[2:0]),
        .coarse_lo_b (dout[9:3]),
        .fine_b      (dout[24:10]),
        .dither_b    (dout[25]),
        .bypass      (dout[26]),
        .gear        (dout[28:27]),
        .ring_enable (dout[29]),
        .div_rst_b   (dout[30]),
        .div_ratio   ({dout_high[0], dout[31]}),
        .lock        (dout_high[1]),
        .cal_fail    (dout_high[2]),
        .ratio_error (dout_high[3])
    );

endmodule
