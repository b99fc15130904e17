module pll_fine_path
    import pll_pkg::*;
(
    input  logic                           ref_clk,
    input  logic                           ref_rst_b,
    input  logic                           mod_clk,
    input  logic                           mod_rst_b,
    input  logic [FINE_BITS+WORD_BITS-1:0] code,
    input  logic [FINE_BITS+WORD_BITS-1:0] reset_code,
    input  logic                           modulate,
    output logic [14:0]                    fine_b,
    output logic                           dither_b
);

    // reference side: hold the word until the modulator side has taken it
    logic [FINE_BITS+WORD_BITS-1:0] held;
    logic                           request;
    logic [1:0]                     acknowledge_sync;
    logic                           modulate_held;
    logic                           acknowledge;

    always_ff @(posedge ref_clk or negedge ref_rst_b) begin
        if (!ref_rst_b) begin
            held             <= reset_code;
            request          <= 1'b0;
            acknowledge_sync <= '0;
            modulate_held    <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (acknowledge_sync[1] == request && (held != code || modulate_held != modulate)) begin
                held          <= code;
                modulate_held <= modulate;
                request       <= ~request;
            end
        end
    end

    // modulator side: fine units and word change on one edge
    logic [2:0]           request_sync;
    logic [FINE_BITS-1:0] fine;
    logic [WORD_BITS-1:0] word;
    logic [WORD_BITS-1:0] accumulator;
    logic                 enabled;
    logic [WORD_BITS:0]   sum;

    assign sum = {1'b0, accumulator} + {1'b0, word};

    always_ff @(posedge mod_clk or negedge mod_rst_b) begin
        if (!mod_rst_b) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
            {fine, word} <= reset_code;
            enabled      <= 1'b0;
            accumulator  <= '0;
            fine_b       <= ~thermometer15(reset_code[FINE_BITS+WORD_BITS-1 -: FINE_BITS]);
            dither_b     <= 1'b1;
        end else begin
            request_sync <= {request_sync[1:0], request};
            if (request_sync[2] != request_sync[1]) begin
                {fine, word} <= held;
                enabled      <= modulate_held;
                acknowledge  <= ~acknowledge;
            end

            // first-order modulator on the fine LSB
            if (enabled) begin
                accumulator <= sum[WORD_BITS-1:0];
                dither_b    <= ~sum[WORD_BITS];
            end else begin
                accumulator <= '0;
                dither_b    <= 1'b1;
            end
            fine_b <= ~thermometer15(fine);
        end
    end

endmodule
