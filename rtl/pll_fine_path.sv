module pll_fine_path
    import pll_pkg::*;
(
    input  logic                           ref_clk,
    input  logic                           ref_rst_b,
    input  logic                           mod_clk,
    input  logic                           mod_rst_b,
    input  logic [FINE_BITS+WORD_BITS-1:0] code,
    input  logic                           modulate,
    output logic [14:0]                    fine_b,
    output logic                           dither_b
);

    localparam int SLOTS = 8;
    localparam int WIDTH = FINE_BITS + WORD_BITS + 1;

    // reference side: a new word goes into the next slot, its gray pointer published on the same edge
    // The modulator reads a slot two mod_clk edges after it sees the pointer, so the slot has settled.
    // A slot is rewritten eight words later, which is longer than the pointer takes to be read (one reference
    // cycle and two mod_clk cycles) for any mod_clk above 17 MHz. A word that does not change is not written
    // again, so a pointer held through reset or standby still names a slot that holds its own word.
    logic [SLOTS-1:0][WIDTH-1:0] slots;
    logic [2:0]                  written;
    logic [2:0]                  published;

    always_ff @(posedge ref_clk or negedge ref_rst_b) begin
        if (!ref_rst_b) begin
            slots     <= '0;
            written   <= '0;
            published <= '0;
        end else if ({modulate, code} != slots[written]) begin
            slots[written + 3'd1] <= {modulate, code};
            written               <= written + 3'd1;
            published             <= (written + 3'd1) ^ ((written + 3'd1) >> 1);
        end
    end

    // modulator side: fine units and dither change on one edge
    logic [2:0]           published_meta, published_sync;
    logic [2:0]           slot;
    logic                 enabled;
    logic [FINE_BITS-1:0] fine;
    logic [WORD_BITS-1:0] word;
    logic [WORD_BITS-1:0] accumulator;
    logic [WORD_BITS:0]   sum;

    assign slot = {published_sync[2], published_sync[2] ^ published_sync[1],
                   published_sync[2] ^ published_sync[1] ^ published_sync[0]};
    assign {enabled, fine, word} = slots[slot];
    assign sum  = {1'b0, accumulator} + {1'b0, word};

    always_ff @(posedge mod_clk or negedge mod_rst_b) begin
        if (!mod_rst_b) begin
            published_meta <= '0;
            published_sync <= '0;
            accumulator    <= '0;
            fine_b         <= '1;
            dither_b       <= 1'b1;
        end else begin
            published_meta <= published;
            published_sync <= published_meta;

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
