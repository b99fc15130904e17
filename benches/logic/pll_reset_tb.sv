`timescale 1ps/1ps
module pll_reset_tb;

    logic        ref_clk = 1'b0;
    logic        mod_clk;
    logic        rst_b = 1'b1;
    logic        bb = 1'b0;
    logic [2:0]  count = 3'd0;
    logic [2:0]  state;
    logic [1:0]  ratio = 2'd2;
    logic        standby = 1'b0;
    logic        preset_load = 1'b0;
    logic        preset_track = 1'b0;
    logic [4:0]  preset_band = 5'd21;
    logic [13:0] preset_code = 14'h2155;

    logic [2:0]  coarse_hi_b;
    logic [6:0]  coarse_lo_b;
    logic [14:0] fine_b;
    logic        dither_b;
    logic        bypass;
    logic [1:0]  gear;
    logic        ring_enable;
    logic        div_rst_b;
    logic [1:0]  div_ratio;
    logic        lock;
    logic        cal_fail;
    logic        ratio_error;

    pll_logic dut (.*);

    // clocks and a dco count for the Gray state
    always #10000 ref_clk = ~ref_clk;
    always #1250 count = count + 3'd1;
    assign state = count ^ (count >> 1);
    assign mod_clk = count[2];
    always @(negedge ref_clk) bb <= ~bb;

    int unknown = 0;
    bit [35:0] seen = '0;

    task automatic look(input string when);
        logic [35:0] outputs;
        outputs = {coarse_hi_b, coarse_lo_b, fine_b, dither_b, bypass, gear, ring_enable, div_rst_b, div_ratio,
                   lock, cal_fail, ratio_error};
        for (int k = 0; k < 36; k++)
            if ($isunknown(outputs[k]) && !seen[k]) begin
                seen[k] = 1'b1;
                unknown++;
                $display("unknown output bit %0d (%s) %s", k, name_of(k), when);
            end
    endtask

    function automatic string name_of(input int k);
        if (k >= 33) return $sformatf("coarse_hi_b[%0d]", k - 33);
        if (k >= 26) return $sformatf("coarse_lo_b[%0d]", k - 26);
        if (k >= 11) return $sformatf("fine_b[%0d]", k - 11);
        case (k)
            10: return "dither_b";
            9: return "bypass";
            8: return "gear[1]";
            7: return "gear[0]";
            6: return "ring_enable";
            5: return "div_rst_b";
            4: return "div_ratio[1]";
            3: return "div_ratio[0]";
            2: return "lock";
            1: return "cal_fail";
            default: return "ratio_error";
        endcase
    endfunction

    initial begin
        #5000 rst_b = 1'b0;
        repeat (4) @(posedge ref_clk);
        #1000 look("in reset");
        @(negedge ref_clk) rst_b = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1000 look("after reset");
        $display("logic.unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
