`timescale 1ps/1ps
module pll_divider (
    input  logic       dco,
    input  logic       div_rst_b,
    input  logic [1:0] ratio,
    output logic       fb,
    output logic       mod_clk,
    output logic [2:0] state
);

    logic [2:0] count;
    logic [2:0] feedback_count;
    logic [2:0] half;
    logic [3:0] last;

    always_comb begin
        unique case (ratio)
            2'd0:    half = 3'd2;
            2'd1:    half = 3'd3;
            default: half = 3'd4;
        endcase
    end

    assign last = {half, 1'b0} - 4'd1;

    initial begin
        count          = '0;
        feedback_count = '0;
        fb             = 1'b0;
    end

    // fixed divide by 8, never reset; a reset that catches the tspc stage high ends its cycle early
    always_ff @(posedge dco or negedge div_rst_b) begin
        if (!div_rst_b)
            count <= count + 3'(count[0]);
        else
            count <= count + 3'd1;
    end

    // ratio counter
    always_ff @(posedge dco or negedge div_rst_b) begin
        if (!div_rst_b) begin
            feedback_count <= '0;
            fb             <= 1'b0;
        end else if ({1'b0, feedback_count} == last) begin
            feedback_count <= '0;
            fb             <= 1'b1;
        end else begin
            feedback_count <= feedback_count + 3'd1;
            if (feedback_count == half - 3'd1)
                fb <= 1'b0;
        end
    end

    assign state   = count ^ (count >> 1);
    assign mod_clk = count[2];

endmodule
