module pll_band_count
    import pll_pkg::*;
(
    input  logic                  ref_clk,
    input  logic                  ref_rst_b,
    input  logic                  mod_clk,
    input  logic                  count_rst_b,
    input  logic [2:0]            state,
    output logic [COUNT_BITS-1:0] count
);

    localparam int HIGH_BITS = COUNT_BITS - 3;

    // gray counters on opposite mod_clk edges
    // count_rst_b is released just after a falling edge, so the rising counter moves first
    // and the two differ by one exactly while mod_clk is high
    logic [HIGH_BITS-1:0] rise_binary, rise_gray;
    logic [HIGH_BITS-1:0] fall_binary, fall_gray;

    always_ff @(posedge mod_clk or negedge count_rst_b) begin
        if (!count_rst_b) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary + 1'b1;
            rise_gray   <= (rise_binary + 1'b1) ^ ((rise_binary + 1'b1) >> 1);
        end
    end

    always_ff @(negedge mod_clk or negedge count_rst_b) begin
        if (!count_rst_b) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_binary + 1'b1;
            fall_gray   <= (fall_binary + 1'b1) ^ ((fall_binary + 1'b1) >> 1);
        end
    end

    // equal two-flop synchronisers, all sampled on one reference edge
    logic [2:0]           state_meta, state_sync;
    logic [HIGH_BITS-1:0] rise_meta, rise_sync;
    logic [HIGH_BITS-1:0] fall_meta, fall_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_b) begin
        if (!ref_rst_b) begin
            state_meta <= '0;
            state_sync <= '0;
            rise_meta  <= '0;
            rise_sync  <= '0;
            fall_meta  <= '0;
            fall_sync  <= '0;
        end else begin
            state_meta <= state;
            state_sync <= state_meta;
            rise_meta  <= rise_gray;
            rise_sync  <= rise_meta;
            fall_meta  <= fall_gray;
            fall_sync  <= fall_meta;
        end
    end

    function automatic logic [HIGH_BITS-1:0] gray_to_binary(input logic [HIGH_BITS-1:0] gray);
        logic [HIGH_BITS-1:0] binary;
        binary[HIGH_BITS-1] = gray[HIGH_BITS-1];
        for (int k = HIGH_BITS - 2; k >= 0; k--)
            binary[k] = binary[k+1] ^ gray[k];
        return binary;
    endfunction

    // dco cycles: while mod_clk is high the falling counter has been still for four cycles,
    // while it is low the rising one has
    logic [2:0]           position;
    logic [HIGH_BITS-1:0] high;

    assign position = {state_sync[2], state_sync[2] ^ state_sync[1], state_sync[2] ^ state_sync[1] ^ state_sync[0]};
    assign high     = state_sync[2] ? gray_to_binary(fall_sync) : gray_to_binary(rise_sync);

    always_ff @(posedge ref_clk or negedge ref_rst_b) begin
        if (!ref_rst_b)
            count <= '0;
        else
            count <= {high, position};
    end

endmodule
