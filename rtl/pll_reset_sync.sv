module pll_reset_sync (
    input  logic clk,
    input  logic rst_b,
    output logic rst_sync_b
);

    logic meta;

    always_ff @(posedge clk or negedge rst_b) begin
        if (!rst_b) begin
            meta       <= 1'b0;
            rst_sync_b <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_b <= meta;
        end
    end

endmodule
