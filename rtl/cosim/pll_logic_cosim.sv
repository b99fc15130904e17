// d_cosim with Verilator reorders ports, so the logic is seen through one vector each way
module pll_logic_cosim (
    input  logic [29:0] din,
    output logic [31:0] dout
);

    pll_logic logic_core (
        .ref_clk     (din[0]),
        .mod_clk     (din[1]),
        .rst_b       (din[2]),
        .bb          (din[3]),
        .state       (din[6:4]),
        .ratio       (din[8:7]),
        .preset_load (din[9]),
        .preset_band (din[14:10]),
        .preset_code (din[28:15]),
        .preset_track(din[29]),
        .coarse_hi_b (dout[2:0]),
        .coarse_lo_b (dout[9:3]),
        .fine_b      (dout[24:10]),
        .dither_b    (dout[25]),
        .bypass      (dout[26]),
        .gear        (dout[28:27]),
        .div_rst_b   (dout[29]),
        .lock        (dout[30]),
        .cal_fail    (dout[31])
    );

endmodule
