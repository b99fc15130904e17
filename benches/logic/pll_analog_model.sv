`timescale 1ps/1fs
module pll_analog_model (
    input  logic [2:0]  coarse_hi_b,
    input  logic [6:0]  coarse_lo_b,
    input  logic [14:0] fine_b,
    input  logic        dither_b,
    input  logic        bypass,
    input  logic [1:0]  gear,
    input  logic        ring_enable,
    input  logic        div_rst_b,
    input  logic [1:0]  div_ratio,
    input  real         supply,
    input  real         reference_phase,
    output logic        ref_clk,
    output logic        bb,
    output logic        dco,
    output logic        fb,
    output logic        mod_clk,
    output logic [2:0]  state
);

    localparam real REFERENCE_PERIOD = 20000.0;
    localparam real RING_START       = 12000.0;
    localparam real LONGEST_STEP     = 1000.0;

    // mod_clk reaches the logic's registers later than the state bits reach their
    // synchronisers, by the clock tree's insertion delay and a flop's clock to output
    localparam real MOD_CLK_INSERTION = 800.0;

    // corner set, loaded by load_set
    string set_name;
    real   vdd_nominal;
    real   vi_table [0:511];
    real   dither_vi [0:31];
    real   vi_supply_gain [0:31];
    real   coarse_tau;
    real   fine_tau_track;
    real   fine_tau_fast;
    int    follower_points;
    real   follower_vi [0:63];
    real   follower_vc [0:63];
    int    oscillator_points;
    real   oscillator_vc [0:63];
    real   oscillator_f [0:63];
    real   ring_supply_gain;
    real   prop_track;
    real   prop_middle;
    real   prop_acquire;
    real   detector_offset;
    real   detector_latency;
    real   divider_delay;
    real   reference_delay;

    task automatic load_set(input int index);
        case (index)
            0: begin
`include "logic_params_tt_027C_1v80.svh"
            end
            1: begin
`include "logic_params_ss_100C_1v71.svh"
            end
            default: begin
`include "logic_params_ff_n40C_1v89.svh"
            end
        endcase
    endtask

    // bench controls
    real span_scale        = 1.0;
    real vi_offset_units   = 0.0;
    real frequency_forced  = 0.0;
    bit  ring_dead         = 1'b0;
    event retime;

    always @(span_scale or vi_offset_units or frequency_forced or supply or ring_dead) -> retime;

    // codes
    int band;
    int fine;
    bit dither;

    function automatic int zeros(input logic [14:0] bits, input int width);
        int count = 0;
        for (int k = 0; k < width; k++)
            count += (bits[k] === 1'b0);
        return count;
    endfunction

    always_comb begin
        band   = 8 * zeros({12'b0, coarse_hi_b}, 3) + zeros({8'b0, coarse_lo_b}, 7);
        fine   = zeros(fine_b, 15);
        dither = (dither_b === 1'b0);
    end

    // coarse units settle through C_I, fine and dither units through R_F and C_F
    real coarse_start, coarse_target, coarse_time;
    real fine_start, fine_target, fine_time, fine_tau;

    function automatic real settled(input real start, input real target, input real since, input real tau_ps);
        if (tau_ps <= 0.0)
            return target;
        return target + (start - target) * $exp(-($realtime - since) / tau_ps);
    endfunction

    initial begin
        coarse_start = 0.0;
        coarse_target = 0.0;
        coarse_time = 0.0;
        fine_start = 0.0;
        fine_target = 0.0;
        fine_time = 0.0;
        fine_tau = 1.0;
    end

    always @(band or fine or dither or bypass) begin
        coarse_start  = settled(coarse_start, coarse_target, coarse_time, coarse_tau * 1e12);
        coarse_time   = $realtime;
        coarse_target = vi_table[16 * band];
        fine_start    = settled(fine_start, fine_target, fine_time, fine_tau);
        fine_time     = $realtime;
        fine_target   = vi_table[16 * band + fine] - vi_table[16 * band] + (dither ? dither_vi[band] : 0.0);
        fine_tau      = (bypass === 1'b0 ? fine_tau_track : fine_tau_fast) * 1e12;
    end

    // vi settled at the present codes, for a fresh start
    task automatic settle_now();
        coarse_start  = vi_table[16 * band];
        coarse_target = coarse_start;
        coarse_time   = $realtime;
        fine_target   = vi_table[16 * band + fine] - vi_table[16 * band] + (dither ? dither_vi[band] : 0.0);
        fine_start    = fine_target;
        fine_time     = $realtime;
    endtask

    // both curves are straight lines between their points and beyond the end points
    function automatic real follower_curve(input real x);
        int k = 0;
        while (k < follower_points - 2 && x > follower_vi[k + 1])
            k++;
        return follower_vc[k] + (follower_vc[k + 1] - follower_vc[k]) * (x - follower_vi[k]) / (follower_vi[k + 1] - follower_vi[k]);
    endfunction

    function automatic real oscillator_curve(input real x);
        int k = 0;
        while (k < oscillator_points - 2 && x > oscillator_vc[k + 1])
            k++;
        return oscillator_f[k] + (oscillator_f[k + 1] - oscillator_f[k]) * (x - oscillator_vc[k]) / (oscillator_vc[k + 1] - oscillator_vc[k]);
    endfunction

    real vi;
    real vc;
    real frequency;

    function automatic real proportional_step();
        real unit;
        case (gear)
            2'd0:    unit = prop_track;
            2'd1:    unit = prop_middle;
            2'd2:    unit = prop_acquire;
            default: unit = 0.0;
        endcase
        return bb === 1'b1 ? unit : -unit;
    endfunction

    function automatic real vi_now();
        return settled(coarse_start, coarse_target, coarse_time, coarse_tau * 1e12)
             + settled(fine_start, fine_target, fine_time, fine_tau)
             + vi_supply_gain[band] * (supply - vdd_nominal)
             + vi_offset_units * (vi_table[16 * band + 15] - vi_table[16 * band]) / 15.0;
    endfunction

    function automatic real frequency_of(input real vc_value);
        real result;
        if (frequency_forced > 0.0)
            return frequency_forced;
        result = span_scale * oscillator_curve(vc_value) + ring_supply_gain * (supply - vdd_nominal);
        return result < 1e6 ? 1e6 : result;
    endfunction

    // the proportional step holds over a step of the integral, so it is applied at the step's start
    real proportional;

    task automatic evaluate();
        vi = vi_now();
        proportional = proportional_step();
        vc = follower_curve(vi) + proportional;
        frequency = frequency_of(vc);
    endtask

    always @(bb or gear) -> retime;

    // the oscillator's phase integral runs by the trapezoid rule in steps no longer than LONGEST_STEP,
    // cut at every change of the proportional path, and each edge falls where the integral crosses
    // its half cycle
    real phase;
    real threshold;
    real last_time;
    real remaining;
    real frequency_end;
    longint dco_edges;

    initial begin
        dco = 1'b0;
        dco_edges = 0;
        forever begin
            wait (ring_enable === 1'b1);
            #(RING_START);
            if (ring_enable === 1'b1 && !ring_dead) begin
                phase = 0.0;
                threshold = 0.5;
                last_time = $realtime;
                evaluate();
                // ring_dead also stops a running ring, with dco low and the divider's state frozen
                while (ring_enable === 1'b1 && !ring_dead) begin
                    remaining = (threshold - phase) / frequency * 1e12;
                    fork
                        #(remaining < LONGEST_STEP ? remaining : LONGEST_STEP);
                        @(retime);
                        @(ring_enable);
                    join_any
                    disable fork;
                    frequency_end = frequency_of(follower_curve(vi_now()) + proportional);
                    phase += 0.5 * (frequency + frequency_end) * ($realtime - last_time) * 1e-12;
                    last_time = $realtime;
                    if (phase >= threshold - 1e-6) begin
                        dco = ~dco;
                        dco_edges += dco;
                        threshold += 0.5;
                    end
                    evaluate();
                end
                dco = 1'b0;
            end
            wait (ring_enable !== 1'b1);
        end
    end

    // dividers, with the measured delay to their outputs
    logic fb_divided;
    logic mod_clk_divided;
    logic [2:0] state_divided;

    pll_divider divider (
        .dco      (dco),
        .div_rst_b(div_rst_b),
        .ratio    (div_ratio),
        .fb       (fb_divided),
        .mod_clk  (mod_clk_divided),
        .state    (state_divided)
    );

    logic fb_at_detector;

    initial begin
        fb = 1'b0;
        fb_at_detector = 1'b0;
        mod_clk = 1'b0;
        state = 3'd0;
    end

    always @(fb_divided) begin
        fb <= #(divider_delay * 1e12) fb_divided;
        fb_at_detector <= #((divider_delay - detector_offset) * 1e12) fb_divided;
    end

    always @(state_divided) state <= #(divider_delay * 1e12) state_divided;
    always @(mod_clk_divided) mod_clk <= #(divider_delay * 1e12 + MOD_CLK_INSERTION) mod_clk_divided;

    // reference with a settable phase; a shift may move one edge by up to 5 ns
    longint reference_edges;
    real reference_next;
    real reference_time;

    initial begin
        ref_clk = 1'b0;
        reference_edges = 0;
        forever begin
            reference_next = (reference_edges + 1) * REFERENCE_PERIOD + (reference_phase + reference_delay) * 1e12;
            if (reference_next < $realtime + 1.0)
                $fatal(1, "reference edge %0d scheduled in the past", reference_edges + 1);
            #(reference_next - $realtime) ref_clk = 1'b1;
            reference_time = $realtime;
            reference_edges++;
            #(REFERENCE_PERIOD / 2) ref_clk = 1'b0;
        end
    end

    // detector, a sense amplifier on the rising edge retimed on the falling edge
    logic decision;

    initial begin
        decision = 1'b0;
        bb = 1'b0;
    end

    always @(posedge ref_clk) decision = !fb_at_detector;

    real after_fall;

    always @(negedge ref_clk) begin
        after_fall = detector_latency * 1e12 - REFERENCE_PERIOD / 2;
        bb <= #(after_fall > 0.0 ? after_fall : 0.0) decision;
    end

    // phase of fb at the detector against the reference, positive when late
    real phase_error;
    real last_fb_time;
    real pending_reference;
    bit  pending;
    longint fb_edges;

    initial begin
        phase_error = 0.0;
        last_fb_time = -1e12;
        pending = 1'b0;
        fb_edges = 0;
    end

    always @(posedge ref_clk) begin
        if ($realtime - last_fb_time < REFERENCE_PERIOD / 2) begin
            phase_error = (last_fb_time - $realtime) * 1e-12;
            pending = 1'b0;
        end else begin
            pending_reference = $realtime;
            pending = 1'b1;
        end
    end

    always @(posedge fb_at_detector) begin
        fb_edges++;
        last_fb_time = $realtime;
        if (pending && $realtime - pending_reference <= REFERENCE_PERIOD / 2) begin
            phase_error = ($realtime - pending_reference) * 1e-12;
            pending = 1'b0;
        end
    end

endmodule
