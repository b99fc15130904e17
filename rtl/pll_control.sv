module pll_control
    import pll_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_b,
    input  logic                  bb,
    input  logic [1:0]            ratio,
    input  logic                  standby,
    input  logic [COUNT_BITS-1:0] count,
    input  logic                  preset_load,
    input  logic                  preset_track,
    input  logic [4:0]            preset_band,
    input  logic [CODE_BITS-1:0]  preset_code,
    output logic [2:0]            coarse_hi_b,
    output logic [6:0]            coarse_lo_b,
    output logic [FINE_BITS+WORD_BITS-1:0] fine_word,
    output logic                  modulate,
    output logic                  bypass,
    output logic [1:0]            gear,
    output logic                  ring_enable,
    output logic                  div_rst_b,
    output logic [1:0]            div_ratio,
    output logic                  lock,
    output logic                  cal_fail,
    output logic                  ratio_error
);

    typedef enum logic [3:0] {
        OFF, START, SETTLE, SEARCH, RESTART, ACQUIRE, MIDDLE, TRACK, DOWN, STANDBY, FAILED
    } step_t;

    typedef struct packed {
        step_t                        step;
        logic [8:0]                   timer;
        logic                         relock;
        gear_t                        next_gear;
        logic [4:0]                   band;
        logic [CODE_BITS-1:0]         code;
        logic [2:0]                   trial;
        logic [COUNT_BITS-1:0]        count_start;
        logic                         bb_last;
        logic [4:0]                   run_length;
        logic                         fresh;
        logic                         hopped;
        logic                         reversed;
        logic                         stale;
        logic                         sweep;
        logic                         swept;
        logic [CODE_BITS-1:0]         mark_code;
        logic [5:0]                   balanced_count;
        logic [CODE_BITS+4:0]         window_sum;
        logic signed [6:0]            window_ups;
        logic [3:0]                   end_count;
        logic signed [7:0]            phase;
        logic                         lock;
        logic                         cal_fail;
        logic [2:0][4:0]              store_band;
        logic [2:0][CODE_BITS-1:0]    store_code;
        logic [2:0]                   store_valid;
        logic [1:0]                   active_ratio;
        logic                         ring_enable;
        logic                         div_rst_b;
        logic                         bypass;
        gear_t                        gear;
        logic                         modulate;
        logic [4:0]                   shown_band;
        logic [FINE_BITS+WORD_BITS-1:0] shown_word;
    } control_t;

    // inputs that are not bb, all from registers
    typedef struct packed {
        logic [1:0]            ratio;
        logic                  ready;
        logic                  ratio_new;
        logic                  standby;
        logic [COUNT_BITS-1:0] count;
        logic [COUNT_BITS-1:0] delta;
        logic                  dead;
    } sense_t;

    control_t now;
    control_t if_late;
    control_t if_early;
    control_t next;
    sense_t   sense;

    // ratio input: two-flop synchroniser, then two equal cycles
    logic [1:0] ratio_meta, ratio_sync, ratio_held;
    logic       ratio_stable;
    logic       standby_meta, standby_sync;
    logic [COUNT_BITS-1:0] count_last;
    logic [3:0] dead_count;
    logic [1:0] ratio_age;
    logic       ratio_ready;

    assign ratio_stable = ratio_sync == ratio_held;
    assign ratio_ready  = ratio_age == 2'd3;

    always_ff @(posedge clk or negedge rst_b) begin
        if (!rst_b) begin
            ratio_meta   <= RATIO_8;
            ratio_sync   <= RATIO_8;
            ratio_held   <= RATIO_8;
            ratio_error  <= 1'b0;
            standby_meta <= 1'b0;
            standby_sync <= 1'b0;
            count_last   <= '0;
            dead_count   <= '0;
            ratio_age    <= '0;
        end else begin
            if (!ratio_ready)
                ratio_age <= ratio_age + 2'd1;
            ratio_meta   <= ratio;
            ratio_sync   <= ratio_meta;
            ratio_held   <= ratio_sync;
            standby_meta <= standby;
            standby_sync <= standby_meta;
            count_last   <= count;
            if (count != count_last || !now.ring_enable)
                dead_count <= '0;
            else if (dead_count != 4'(DEAD_CYCLES))
                dead_count <= dead_count + 4'd1;

            // an invalid value, or one that moves on before it has held, until a valid one holds
            if (ratio_ready && (ratio_sync == 2'd3 || (!ratio_stable && ratio_held != now.active_ratio && ratio_held != 2'd3)))
                ratio_error <= 1'b1;
            else if (ratio_ready && ratio_stable)
                ratio_error <= 1'b0;
        end
    end

    assign sense.ratio     = ratio_held;
    assign sense.ready     = ratio_ready;
    assign sense.ratio_new = ratio_ready && ratio_stable && ratio_held != 2'd3 && ratio_held != now.active_ratio;
    assign sense.standby   = standby_sync;
    assign sense.count     = count;
    assign sense.delta     = count - count_last;
    assign sense.dead      = dead_count == 4'(DEAD_CYCLES);

    function automatic logic [CODE_BITS-1:0] clamp_code(input logic signed [CODE_BITS+5:0] value);
        if (value < 0)
            return '0;
        if (value > $signed((CODE_BITS+6)'(CODE_MAX)))
            return CODE_MAX;
        return value[CODE_BITS-1:0];
    endfunction

    function automatic logic [CODE_BITS-1:0] integral_step(input gear_t selected);
        case (selected)
            GEAR_TRACK:   return CODE_BITS'(STEP_TRACK);
            GEAR_MIDDLE:  return CODE_BITS'(STEP_MIDDLE);
            GEAR_ACQUIRE: return CODE_BITS'(STEP_ACQUIRE);
            default:      return '0;
        endcase
    endfunction

    // store access by case, one entry for each ratio
    function automatic logic [4:0] band_of(input logic [2:0][4:0] bands, input logic [1:0] index);
        case (index)
            RATIO_4: return bands[0];
            RATIO_6: return bands[1];
            default: return bands[2];
        endcase
    endfunction

    function automatic logic [CODE_BITS-1:0] code_of(input logic [2:0][CODE_BITS-1:0] codes, input logic [1:0] index);
        case (index)
            RATIO_4: return codes[0];
            RATIO_6: return codes[1];
            default: return codes[2];
        endcase
    endfunction

    function automatic logic valid_of(input logic [2:0] valid, input logic [1:0] index);
        case (index)
            RATIO_4: return valid[0];
            RATIO_6: return valid[1];
            default: return valid[2];
        endcase
    endfunction

    function automatic control_t stored(input control_t given);
        control_t result = given;
        case (given.active_ratio)
            RATIO_4: begin
                result.store_band[0]  = given.band;
                result.store_code[0]  = given.code;
                result.store_valid[0] = 1'b1;
            end
            RATIO_6: begin
                result.store_band[1]  = given.band;
                result.store_code[1]  = given.code;
                result.store_valid[1] = 1'b1;
            end
            default: begin
                result.store_band[2]  = given.band;
                result.store_code[2]  = given.code;
                result.store_valid[2] = 1'b1;
            end
        endcase
        return result;
    endfunction

    function automatic logic [4:0] with_bit(input logic [4:0] band, input logic [2:0] index, input logic value);
        logic [4:0] result = band;
        result[index] = value;
        return result;
    endfunction

    // within a quarter unit of an end, where the acquisition integral bounces rather than sits
    function automatic logic at_top(input logic [CODE_BITS-1:0] code);
        return &code[CODE_BITS-1 -: 6];
    endfunction

    function automatic logic at_bottom(input logic [CODE_BITS-1:0] code);
        return ~|code[CODE_BITS-1 -: 6];
    endfunction

    function automatic logic [FINE_BITS+WORD_BITS-1:0] word_of(input logic [CODE_BITS-1:0] code);
        return code[CODE_BITS-1 -: FINE_BITS+WORD_BITS];
    endfunction

    function automatic control_t clear_window(input control_t given);
        control_t result = given;
        result.balanced_count = '0;
        result.window_sum     = '0;
        result.window_ups     = '0;
        return result;
    endfunction

    // a gear entered with the divider restarted on the next edge, so the first feedback edge
    // comes one reference period later; the gear starts on the edge after the release, and its pair acts on
    // a call made while fb was still held for only half a period
    function automatic control_t restart(input control_t given, input gear_t entered, input logic relock);
        control_t result = clear_window(given);
        result.step       = RESTART;
        result.timer      = '0;
        result.next_gear  = entered;
        result.relock     = relock;
        result.fresh      = 1'b0;
        result.stale      = 1'b0;
        result.sweep      = 1'b0;
        result.swept      = 1'b0;
        result.hopped     = 1'b0;
        result.reversed   = 1'b0;
        result.div_rst_b  = 1'b0;
        result.gear       = GEAR_REST;
        result.bypass     = 1'b1;
        result.lock       = 1'b0;
        result.modulate   = 1'b1;
        result.shown_band = given.band;
        result.shown_word = word_of(given.code);
        return result;
    endfunction

    // the band moves by one and the code by a band step the other way
    function automatic control_t moved_band(input control_t given, input logic [4:0] band);
        control_t result = clear_window(given);
        result.band       = at_top(given.code) ? band + 5'd1 : band - 5'd1;
        result.code       = at_top(given.code) ? given.code - CODE_BITS'(BAND_STEP_CODE)
                                               : given.code + CODE_BITS'(BAND_STEP_CODE);
        // a seek's mark moves with the code, so that its run spans both bands
        result.mark_code  = at_top(given.code) ? clamp_code($signed({6'b0, given.mark_code}) - (CODE_BITS+6)'(BAND_STEP_CODE))
                                               : clamp_code($signed({6'b0, given.mark_code}) + (CODE_BITS+6)'(BAND_STEP_CODE));
        result.shown_band = result.band;
        result.shown_word = word_of(result.code);
        result.end_count  = '0;
        return result;
    endfunction

    // a hand-over code beyond an end of the fine range moves the band by one, as a hop does
    function automatic control_t placed(input control_t given, input logic signed [CODE_BITS+5:0] value);
        control_t result = given;
        logic signed [CODE_BITS+5:0] moved = value;
        if (value < 0 && given.band != 5'd0) begin
            result.band = given.band - 5'd1;
            moved       = value + (CODE_BITS+6)'(BAND_STEP_CODE);
        end else if (value > $signed((CODE_BITS+6)'(CODE_MAX)) && given.band != 5'd31) begin
            result.band = given.band + 5'd1;
            moved       = value - (CODE_BITS+6)'(BAND_STEP_CODE);
        end
        result.code       = clamp_code(moved);
        result.shown_band = result.band;
        result.shown_word = word_of(result.code);
        return result;
    endfunction

    function automatic logic past_table(input logic [CODE_BITS-1:0] code, input logic [4:0] band);
        return (at_top(code) && band == 5'd31) || (at_bottom(code) && band == 5'd0);
    endfunction

    // a fine code at an end in lock moves the band with the flag held; the middle gear takes up the band
    // step's error, and a second end is a loss of lock
    function automatic control_t hop(input control_t given, input logic [4:0] band);
        control_t result = moved_band(given, band);
        if (past_table(given.code, band))
            return restart(given, GEAR_ACQUIRE, 1'b1);
        result.hopped = 1'b1;
        result.step   = MIDDLE;
        result.gear   = GEAR_MIDDLE;
        result.bypass = 1'b1;
        result.timer  = '0;
        return result;
    endfunction

    function automatic control_t begin_search(input control_t given);
        control_t result = given;
        result.step       = SEARCH;
        result.timer      = '0;
        result.stale      = 1'b0;
        result.sweep      = 1'b0;
        result.swept      = 1'b0;
        result.trial      = 3'd4;
        result.band       = SEARCH_BAND;
        result.code       = MID_CODE;
        result.shown_band = SEARCH_BAND;
        result.shown_word = word_of(MID_CODE);
        result.gear       = GEAR_REST;
        result.bypass     = 1'b1;
        result.modulate   = 1'b0;
        result.lock       = 1'b0;
        result.div_rst_b  = 1'b1;
        return result;
    endfunction

    function automatic control_t fail(input control_t given);
        control_t result = given;
        result.step     = FAILED;
        result.cal_fail = 1'b1;
        result.lock     = 1'b0;
        result.gear     = GEAR_REST;
        result.modulate = 1'b0;
        return result;
    endfunction

    // vi back to band 0 first, the ring stops after the wait
    function automatic control_t go_down(input control_t given);
        control_t result = given;
        result.step       = DOWN;
        result.timer      = '0;
        result.lock       = 1'b0;
        result.gear       = GEAR_REST;
        result.bypass     = 1'b1;
        result.modulate   = 1'b0;
        result.shown_band = '0;
        return result;
    endfunction

    // a valid stored code relocks, anything else searches
    function automatic control_t resume(input control_t given, input logic [1:0] chosen);
        control_t result = given;
        result.active_ratio = chosen;
        if (valid_of(given.store_valid, chosen)) begin
            result.band       = band_of(given.store_band, chosen);
            result.code       = code_of(given.store_code, chosen);
            result.step       = SETTLE;
            result.timer      = '0;
            result.lock       = 1'b0;
            result.gear       = GEAR_REST;
            result.bypass     = 1'b1;
            result.modulate   = 1'b1;
            result.shown_band = result.band;
            result.shown_word = word_of(result.code);
            return result;
        end
        return begin_search(result);
    endfunction

    function automatic control_t advance(input control_t current, input sense_t inputs, input logic late);
        control_t result = current;
        logic [3:0] ratio_cycles = ratio_value(current.active_ratio);
        logic [COUNT_BITS-1:0] target = COUNT_BITS'(ratio_cycles) << 4;
        logic [COUNT_BITS-1:0] measured = inputs.count - current.count_start;
        // a relock pulls the phase in with the pair alone first, so that a fresh stored code stays put
        logic pulling_in = (current.step == ACQUIRE && current.relock && !current.stale) || (current.step == MIDDLE && current.fresh);
        // tracking takes steps of 1/256 unit until lock, to take up the hand-over's error sooner, and 1/128
        // after a stale code's 16-cycle middle window
        logic [CODE_BITS-1:0] step = pulling_in ? '0 :
                                     current.sweep ? CODE_BITS'(STEP_ACQUIRE) :
                                     current.step == ACQUIRE && current.stale ? CODE_BITS'(STEP_SEEK) :
                                     current.gear == GEAR_TRACK && !current.lock ? CODE_BITS'(current.stale ? STEP_TRACK_SETTLE * 2 : STEP_TRACK_SETTLE) :
                                     integral_step(current.gear);
        logic [2:0] window_bits = current.stale ? 3'(STALE_WINDOW_BITS) :
                                  current.step == ACQUIRE ? 3'(ACQUIRE_WINDOW_BITS) :
                                  current.step == TRACK ? 3'(LOCK_WINDOW_BITS) :
                                  current.fresh ? 3'(RELOCK_WINDOW_BITS) : 3'(MIDDLE_WINDOW_BITS);
        logic [5:0] window = 6'(1) << window_bits;
        logic window_done;
        logic signed [CODE_BITS+5:0] pair_share;
        logic [CODE_BITS:0] mark_sum = {1'b0, current.mark_code} + {1'b0, current.code};
        logic signed [CODE_BITS+5:0] run_share;
        logic signed [CODE_BITS+5:0] midpoint;
        logic [CODE_BITS:0] raised = {1'b0, current.code} + {1'b0, step};
        logic [CODE_BITS:0] lowered = {1'b0, current.code} - {1'b0, step};
        logic at_end = late ? raised[CODE_BITS] : lowered[CODE_BITS];
        logic [4:0] run_next;
        logic balanced;
        logic one_sign;
        logic signed [7:0] phase_next;
        logic phase_lost;
        logic [CODE_BITS+4:0] sum_next;
        logic signed [6:0] ups_next;
        logic signed [CODE_BITS+5:0] mean_code;
        logic signed [CODE_BITS+5:0] handover;
        logic tracking = current.step == ACQUIRE || current.step == MIDDLE || current.step == TRACK;
        logic signed [7:0] quarter = 8'(ratio_cycles >> 2) + 8'sd1;
        logic keep = measured <= target + (target >> 6);

        run_next   = late != current.bb_last ? 5'd1 : (current.run_length == 5'd31 ? 5'd31 : current.run_length + 5'd1);
        balanced   = run_next <= 5'(RUN_LIMIT);
        one_sign   = run_next >= 5'(ONE_SIGN_CYCLES);
        phase_next = current.phase + $signed({1'b0, inputs.delta[6:0]}) - $signed({4'b0, ratio_cycles});
        // a quarter of a reference period, plus the count's uncertainty of one dco cycle (at ratio 6 the
        // quarter is 1.5 cycles, so the flag may fall from 3.3 ns)
        phase_lost = phase_next >= quarter || phase_next <= -quarter;
        sum_next   = current.window_sum + (CODE_BITS+5)'(current.code);
        ups_next   = current.window_ups + (late ? 7'sd1 : -7'sd1);
        window_done = balanced && current.balanced_count == window - 6'd1;
        // windows are powers of two, so the mean is a shift; both prop codes are multiples of every
        // window, so the pair's share shifts exactly
        mean_code  = $signed((CODE_BITS+6)'(sum_next >> window_bits));
        pair_share = current.step == ACQUIRE ? (CODE_BITS+6)'((ups_next * ACQUIRE_PROP_CODE) >>> window_bits)
                                             : (CODE_BITS+6)'((ups_next * MIDDLE_PROP_CODE) >>> window_bits);

        // code for the run that a reversal ends: a seek takes the midpoint of the integral at the run's two
        // reversals, less the fine path's lag; a sweep takes its starting code moved by the run's error
        // from a table, not a division by the run's length; both add the pair's share of the run
        run_share  = current.step == ACQUIRE ? (CODE_BITS+6)'(ACQUIRE_PROP_CODE - STEP_SEEK * INTEGRAL_LAG_CYCLES)
                                             : (CODE_BITS+6)'(MIDDLE_PROP_CODE + sweep_offset(current.run_length));
        midpoint   = (current.step == ACQUIRE ? $signed((CODE_BITS+6)'(mark_sum[CODE_BITS:1]))
                                              : $signed((CODE_BITS+6)'(current.mark_code)))
                   + (current.bb_last ? run_share : -run_share);

        if (tracking) begin
            result.bb_last    = late;
            result.run_length = run_next;
            result.phase      = current.lock ? phase_next : '0;
            result.timer      = current.timer == 9'(GEAR_TIMEOUT) ? current.timer : current.timer + 9'd1;
            result.code       = at_end ? (late ? CODE_MAX : '0) : (late ? raised[CODE_BITS-1:0] : lowered[CODE_BITS-1:0]);
            result.end_count  = (at_top(result.code) || at_bottom(result.code)) ?
                              (current.end_count == 4'(END_CYCLES) ? current.end_count : current.end_count + 4'd1) : '0;
            result.shown_band = current.band;
            result.shown_word = word_of(result.code);
            if (!balanced) begin
                result = clear_window(result);
            end else begin
                result.balanced_count = current.balanced_count + 6'd1;
                result.window_sum     = sum_next;
                result.window_ups     = ups_next;
            end
        end

        case (current.step)
            OFF: begin
                // straps load here, the ratio with them; a preset start skips the ordering, because
                // its bench starts the ring and the network from initial conditions at the preset codes
                if (preset_load) begin
                    result.active_ratio = ratio == 2'd3 ? RATIO_8 : ratio;
                    result.band         = preset_band;
                    result.code         = preset_code;
                    result.ring_enable  = 1'b1;
                    result = restart(result, gear_t'(preset_track ? GEAR_TRACK : GEAR_MIDDLE), 1'b0);
                end else if (current.timer != 9'(SETTLE_CYCLES)) begin
                    // a reset can come with vi anywhere, so the ring waits for it to reach band 0
                    result.timer = current.timer + 9'd1;
                end else if (inputs.ready && inputs.ratio != 2'd3) begin
                    result.active_ratio = inputs.ratio;
                    result.step         = START;
                    result.timer        = '0;
                    result.ring_enable  = 1'b1;
                    result.div_rst_b    = 1'b1;
                end
            end

            START: begin
                result.timer = current.timer + 9'd1;
                if (current.timer == 9'(START_CYCLES - 1)) begin
                    // a cold start has no code to wait for, so its search trial's settling is the wait
                    if (valid_of(current.store_valid, current.active_ratio)) begin
                        result.step       = SETTLE;
                        result.timer      = '0;
                        result.shown_band = current.band;
                        result.shown_word = word_of(current.code);
                    end else begin
                        result = begin_search(result);
                    end
                end
            end

            SETTLE: begin
                result.timer = current.timer + 9'd1;
                if (current.timer == 9'(SETTLE_CYCLES - 1)) begin
                    if (valid_of(current.store_valid, current.active_ratio))
                        result = restart(result, GEAR_ACQUIRE, 1'b1);
                    else
                        result = begin_search(result);
                end
            end

            SEARCH: begin
                result.timer = current.timer + 9'd1;
                if (current.timer == 9'(SEARCH_SETTLE_CYCLES - 1))
                    result.count_start = inputs.count;
                if (current.timer == 9'(SEARCH_SETTLE_CYCLES + COUNT_CYCLES - 1)) begin
                    // keep the trial bit while the band is no more than 1/64 fast, so that the target
                    // falls near the middle of the chosen band's fine range
                    result.timer = '0;
                    result.band = with_bit(result.band, current.trial, keep);
                    if (current.trial == 3'd0) begin
                        if ((result.band == 5'd31 && measured + (target >> 4) < target) ||
                            (result.band == 5'd0 && measured > target + (target >> 3)))
                            result = fail(result);
                        else
                            result = restart(result, GEAR_ACQUIRE, 1'b0);
                    end else begin
                        result.trial = current.trial - 3'd1;
                        result.band = with_bit(result.band, current.trial - 3'd1, 1'b1);
                    end
                    result.shown_band = result.band;
                end
            end

            RESTART: begin
                result.timer = current.timer + 9'd1;
                if (current.timer == 9'd0)
                    result.div_rst_b = 1'b1;
                if (current.timer == 9'd1) begin
                    result.step       = step_t'(current.next_gear == GEAR_ACQUIRE ? ACQUIRE :
                                              current.next_gear == GEAR_MIDDLE ? MIDDLE : TRACK);
                    result.gear       = current.next_gear;
                    result.bypass     = current.next_gear != GEAR_TRACK;
                    result.timer      = '0;
                    result.bb_last    = late;
                    result.run_length = '0;
                    result.end_count  = '0;
                    result.phase      = '0;
                end
            end

            ACQUIRE: begin
                if (current.relock) begin
                    // a reversal that bb answers within a few calls shows a fresh stored code, and the
                    // middle gear takes it as it is; a stale one drifts through zero once and runs on, or
                    // holds the phase off zero with the pair, and the integral runs from there
                    if (late != current.bb_last && current.run_length != '0) begin
                        result.reversed = 1'b1;
                        // after a code step the ring only sees the new code once the fine path's lag has passed
                        if (current.reversed && (!current.stale || current.timer >= 9'(INTEGRAL_LAG_CYCLES))) begin
                            result = clear_window(result);
                            result.step      = MIDDLE;
                            result.gear      = GEAR_MIDDLE;
                            result.timer     = '0;
                            result.relock    = 1'b0;
                            result.fresh     = !current.stale;
                            // a fresh code is held from here, so C_F is connected at once: the middle gear's
                            // cycles let it settle from the sample of the modulator's ripple that it takes
                            // when bypass falls, which would otherwise reach tracking as a frequency step of
                            // up to a tracking pair
                            result.bypass    = current.stale;
                            result.sweep     = current.stale && !current.swept;
                            result.mark_code = current.code;
                        end
                    end else if ((current.reversed && !balanced && (!current.stale || current.timer >= 9'(INTEGRAL_LAG_CYCLES)))
                                 // the pull-in limit judges only a pull-in with no reversal yet
                                 || (!current.reversed && current.timer == 9'(pull_in_cycles(current.active_ratio) - 5'd1))) begin
                        result = clear_window(result);
                        result.relock    = 1'b0;
                        result.stale     = 1'b1;
                        result.timer     = '0;
                        result.mark_code = current.code;
                    end
                end else if (current.stale && late != current.bb_last && current.run_length > 5'(RUN_LIMIT)
                             && current.timer > 9'(RUN_LIMIT)) begin
                    // the reversal that ends the seek's first long run sets the code to the run's mean, and
                    // the pair pulls in the phase that the fine path's lag left, as after a restart
                    result = placed(clear_window(result), midpoint);
                    result.relock   = 1'b1;
                    result.reversed = 1'b0;
                    result.timer    = '0;
                end else if (window_done && result.end_count == '0) begin
                    handover = mean_code + pair_share;
                    result = clear_window(result);
                    result.code       = clamp_code(handover);
                    result.shown_word = word_of(result.code);
                    result.step       = MIDDLE;
                    result.gear       = GEAR_MIDDLE;
                    result.timer      = '0;
                end

                // each short run of a seek starts its run again
                if (result.step == ACQUIRE && result.stale && !result.relock && late != current.bb_last)
                    result.mark_code = current.code;

                // band hop after eight cycles at an end
                if (result.step == ACQUIRE && result.end_count == 4'(END_CYCLES)) begin
                    result = past_table(result.code, current.band) ? fail(result) : moved_band(result, current.band);
                end else if (result.step == ACQUIRE && current.timer == 9'(GEAR_TIMEOUT)) begin
                    result = begin_search(result);
                end
            end

            MIDDLE: begin
                if (current.sweep && late != current.bb_last && current.run_length > 5'(RUN_LIMIT)) begin
                    // a code that the acquisition pair brought back: the integral sweeps at the acquisition
                    // step under the middle pair, and the reversal that ends its first long run sets the
                    // code to the run's mean
                    result = placed(clear_window(result), midpoint);
                    result.sweep      = 1'b0;
                    result.swept      = 1'b1;
                    result.step       = ACQUIRE;
                    result.gear       = GEAR_ACQUIRE;
                    result.relock     = 1'b1;
                    result.reversed   = 1'b0;
                    result.timer      = '0;
                end else if (current.lock && phase_lost) begin
                    result = restart(result, GEAR_ACQUIRE, 1'b1);
                end else if (window_done || (current.fresh && late != current.bb_last && current.run_length > 5'(RUN_LIMIT))) begin
                    // a fresh code also hands over at the reversal that ends the middle pair's pull-in of
                    // the phase that the acquisition pair left, where the phase is within one middle step
                    handover = mean_code + pair_share;
                    result = clear_window(result);
                    result.fresh = 1'b0;
                    result.sweep = 1'b0;
                    // the pair's mean share moves into the code, or tracking starts with a frequency error
                    // as large as its own pair; a fresh stored code is better than any 8-cycle estimate
                    if (!current.lock && !current.fresh) begin
                        result.code       = clamp_code(handover);
                        result.shown_word = word_of(result.code);
                    end
                    result.step   = TRACK;
                    result.gear   = GEAR_TRACK;
                    result.bypass = 1'b0;
                    result.timer  = '0;
                end else if (current.lock && result.end_count == 4'(END_CYCLES)) begin
                    result = current.hopped ? restart(result, GEAR_ACQUIRE, 1'b1) : hop(result, current.band);
                end else if ((current.fresh || (current.stale && !current.swept)) && !current.sweep && one_sign) begin
                    // a stored code too stale for the middle pair: the acquisition pair pulls the phase in
                    // again, as after the restart, and the sweep follows
                    result = clear_window(result);
                    result.step     = ACQUIRE;
                    result.gear     = GEAR_ACQUIRE;
                    result.timer    = '0;
                    result.fresh    = 1'b0;
                    result.stale    = 1'b1;
                    result.swept    = 1'b0;
                    result.relock   = 1'b1;
                    result.reversed = 1'b0;
                    result.bypass   = 1'b1;
                end else if (!current.lock && (current.timer == 9'(GEAR_TIMEOUT) || result.end_count == 4'(END_CYCLES))) begin
                    result = clear_window(result);
                    result.step      = ACQUIRE;
                    result.gear      = GEAR_ACQUIRE;
                    result.bypass    = 1'b1;
                    result.timer     = '0;
                    result.mark_code = current.code;
                end

                // each reversal of the sweep starts a run
                if (result.sweep && late != current.bb_last)
                    result.mark_code = current.code;
            end

            TRACK: begin
                if (current.lock) begin
                    if (phase_lost) begin
                        result = restart(result, GEAR_ACQUIRE, 1'b1);
                    end else if (result.end_count == 4'(END_CYCLES)) begin
                        result = current.hopped ? restart(result, GEAR_ACQUIRE, 1'b1) : hop(result, current.band);
                    end else if (one_sign) begin
                        // a supply step in lock: the middle gear pulls in with the flag held
                        result = clear_window(result);
                        result.step   = MIDDLE;
                        result.gear   = GEAR_MIDDLE;
                        result.bypass = 1'b1;
                        result.timer  = '0;
                    end
                end else if (window_done) begin
                    result = clear_window(result);
                    result.lock  = 1'b1;
                    result.stale = 1'b0;
                    result.phase = '0;
                end else if (current.timer == 9'(GEAR_TIMEOUT) || result.end_count == 4'(END_CYCLES)) begin
                    result = clear_window(result);
                    result.step   = MIDDLE;
                    result.gear   = GEAR_MIDDLE;
                    result.bypass = 1'b1;
                    result.timer  = '0;
                end
            end

            DOWN: begin
                result.timer = current.timer + 9'd1;
                if (current.timer == 9'(SETTLE_CYCLES - 1)) begin
                    result.ring_enable = 1'b0;
                    result.step        = step_t'(inputs.standby ? STANDBY : FAILED);
                end
            end

            STANDBY: begin
                if (!inputs.standby) begin
                    result.step        = START;
                    result.timer       = '0;
                    result.ring_enable = 1'b1;
                    result.cal_fail    = 1'b0;
                end
            end

            FAILED: begin
                if (inputs.standby)
                    result = go_down(result);
            end

            default: result = current;
        endcase

        // the code store follows the code while locked
        if (result.lock) begin
            result = stored(result);
        end

        // mode changes that override the loop
        if (current.step != OFF && current.step != DOWN && current.step != STANDBY && current.step != FAILED) begin
            if (inputs.standby) begin
                result = go_down(result);
            end else if (inputs.dead) begin
                result = go_down(fail(result));
            end else if (inputs.ratio_new) begin
                result = resume(result, inputs.ratio);
                result.lock = 1'b0;
            end
        end

        return result;
    endfunction

    // both outcomes of bb are ready before it arrives half a period late, so it only selects
    assign if_late  = advance(now, sense, 1'b1);
    assign if_early = advance(now, sense, 1'b0);
    assign next     = bb ? if_late : if_early;

    logic [2:0] hi_late, hi_early;
    logic [6:0] lo_late, lo_early;

    assign hi_late  = ~thermometer3(if_late.shown_band[4:3]);
    assign hi_early = ~thermometer3(if_early.shown_band[4:3]);
    assign lo_late  = ~thermometer7(if_late.shown_band[2:0]);
    assign lo_early = ~thermometer7(if_early.shown_band[2:0]);

    always_ff @(posedge clk or negedge rst_b) begin
        if (!rst_b) begin
            now             <= '0;
            now.step        <= OFF;
            now.band        <= SEARCH_BAND;
            now.code        <= MID_CODE;
            now.active_ratio <= RATIO_8;
            now.gear        <= GEAR_REST;
            now.next_gear   <= GEAR_REST;
            now.bypass      <= 1'b1;
            coarse_hi_b     <= '1;
            coarse_lo_b     <= '1;
            gear            <= GEAR_REST;
            bypass          <= 1'b1;
        end else begin
            now         <= next;
            coarse_hi_b <= bb ? hi_late : hi_early;
            coarse_lo_b <= bb ? lo_late : lo_early;
            gear        <= next.gear;
            bypass      <= next.bypass;
        end
    end

    // the fine path takes the word at the same edge as the registers here
    assign fine_word   = bb ? if_late.shown_word : if_early.shown_word;
    assign modulate    = bb ? if_late.modulate : if_early.modulate;
    assign ring_enable = now.ring_enable;
    assign div_rst_b   = now.div_rst_b;
    assign div_ratio   = now.active_ratio;
    assign lock        = now.lock;
    assign cal_fail    = now.cal_fail;

endmodule
