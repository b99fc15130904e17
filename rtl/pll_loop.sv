module pll_loop
    import pll_pkg::*;
(
    input  logic                 clk,
    input  logic                 rst_b,
    input  logic                 bb,
    input  logic                 preset_load,
    input  logic                 preset_track,
    input  logic [4:0]           preset_band,
    input  logic [CODE_BITS-1:0] preset_code,
    output logic [4:0]           band,
    output logic [CODE_BITS-1:0] code,
    output logic [1:0]           gear,
    output logic                 bypass,
    output logic                 modulate,
    output logic                 div_rst_b,
    output logic                 lock
);

    localparam logic [CODE_BITS-1:0] CODE_MAX = '1;

    logic       running;
    logic [3:0] settle_count;
    logic       bb_last;
    logic [5:0] run_length;
    logic [4:0] balanced_count;
    logic [CODE_BITS+3:0] window_sum;
    logic signed [5:0]    window_ups;

    // run length of equal decisions
    logic [5:0] run_next;
    logic       balanced;
    logic       window_done;
    logic       slip;

    assign run_next    = (bb == bb_last && run_length != 6'(SLIP_CYCLES)) ? run_length + 6'd1 :
                         (bb == bb_last) ? run_length : 6'd1;
    assign balanced    = run_next <= 6'(RUN_LIMIT);
    assign window_done = balanced && balanced_count == 5'(BALANCED_CYCLES - 1);
    assign slip        = run_next == 6'(SLIP_CYCLES);

    // integral step of the gear
    logic [CODE_BITS-1:0] step;
    logic [CODE_BITS:0]   raised;
    logic [CODE_BITS:0]   lowered;
    logic                 at_end;

    always_comb begin
        unique case (gear)
            GEAR_TRACK:   step = CODE_BITS'(STEP_TRACK);
            GEAR_MIDDLE:  step = CODE_BITS'(STEP_MIDDLE);
            GEAR_ACQUIRE: step = CODE_BITS'(STEP_ACQUIRE);
            default:      step = '0;
        endcase
    end

    assign raised  = {1'b0, code} + {1'b0, step};
    assign lowered = {1'b0, code} - {1'b0, step};
    assign at_end  = bb ? raised[CODE_BITS] : lowered[CODE_BITS];

    // the middle gear hunts by several steps, so tracking starts from the window's mean
    // frequency: the mean code plus what the proportional pair added on average
    logic [CODE_BITS+3:0]  sum_next;
    logic signed [5:0]     ups_next;
    logic signed [CODE_BITS+5:0] mean_code;
    logic signed [CODE_BITS+5:0] prop_code;
    logic signed [CODE_BITS+5:0] handover;
    logic [CODE_BITS-1:0]        handover_code;

    assign sum_next = window_sum + (CODE_BITS+4)'(code);
    assign ups_next = window_ups + (bb ? 6'sd1 : -6'sd1);
    assign mean_code = $signed((CODE_BITS+6)'(sum_next[CODE_BITS+3:4]));
    assign prop_code = (CODE_BITS+6)'(ups_next * MIDDLE_PROP_CODE / BALANCED_CYCLES);
    assign handover  = mean_code + prop_code;
    assign handover_code = handover < 0 ? '0
                         : handover > $signed((CODE_BITS+6)'(CODE_MAX)) ? CODE_MAX
                         : handover[CODE_BITS-1:0];

    always_ff @(posedge clk or negedge rst_b) begin
        if (!rst_b) begin
            running        <= 1'b0;
            settle_count   <= '0;
            // preset pins are straps, so the codes hold from reset onward
            band           <= preset_load ? preset_band : DEFAULT_BAND;
            code           <= preset_load ? preset_code : DEFAULT_CODE;
            gear           <= GEAR_REST;
            bypass         <= 1'b1;
            modulate       <= 1'b0;
            div_rst_b      <= 1'b0;
            lock           <= 1'b0;
            bb_last        <= 1'b0;
            run_length     <= '0;
            balanced_count <= '0;
            window_sum     <= '0;
            window_ups     <= '0;
        end else if (!running) begin
            // vi settles with the divider held; codes preset at lock start in tracking at once
            modulate     <= 1'b1;
            settle_count <= settle_count + 4'd1;
            if (preset_load && preset_track) begin
                running   <= 1'b1;
                div_rst_b <= 1'b1;
                gear      <= GEAR_TRACK;
                bypass    <= 1'b0;
            end else if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
                running   <= 1'b1;
                div_rst_b <= 1'b1;
                gear      <= GEAR_MIDDLE;
            end
        end else begin
            bb_last    <= bb;
            run_length <= run_next;

            if (at_end)
                code <= bb ? CODE_MAX : '0;
            else
                code <= bb ? raised[CODE_BITS-1:0] : lowered[CODE_BITS-1:0];

            // a slip before lock only restarts the window, because tracking can
            // take longer than 32 cycles to pull in what the handover left
            if (lock && (slip || at_end)) begin
                lock           <= 1'b0;
                gear           <= GEAR_MIDDLE;
                bypass         <= 1'b1;
                balanced_count <= '0;
                window_sum     <= '0;
                window_ups     <= '0;
            end else if (!balanced) begin
                balanced_count <= '0;
                window_sum     <= '0;
                window_ups     <= '0;
            end else if (window_done) begin
                balanced_count <= '0;
                window_sum     <= '0;
                window_ups     <= '0;
                if (gear == GEAR_MIDDLE) begin
                    gear   <= GEAR_TRACK;
                    bypass <= 1'b0;
                    code   <= handover_code;
                end else if (gear == GEAR_TRACK) begin
                    lock <= 1'b1;
                end
            end else begin
                balanced_count <= balanced_count + 5'd1;
                window_sum     <= sum_next;
                window_ups     <= ups_next;
            end
        end
    end

endmodule
