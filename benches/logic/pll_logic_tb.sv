`timescale 1ps/1fs
module pll_logic_tb;

    localparam int  SETS             = 3;
    localparam real REFERENCE_PERIOD = 20000.0;
    localparam int  COLD_LOCK_CYCLES = 400;
    localparam int  RELOCK_CYCLES    = 75;
    localparam int  RUN_LIMIT        = 4;
    localparam int  ONE_SIGN_CYCLES  = 16;
    localparam int  PULL_IN_CYCLES   = 25;

    // a stopped ring is found within 0.4 us: 8 cycles of a still count after its synchroniser, and the
    // divider restart of the relock that the loss of lock may start first moves the count once
    localparam int  DEAD_RING_CYCLES = 20;

    // the fine word must reach the modulator within this many reference cycles; two synchroniser
    // flops and a load at the slowest mod_clk (25 MHz) take up to 120 ns of it
    localparam int FINE_WORD_CYCLES = 8;

    // a drift of vi by four fine units in 10 us, what the supply ramp of the specification leaves on it
    localparam real DRIFT_UNITS = 4.0 / 500;

    // in lock the phase stays well inside the tracking gear's limit cycle and the modulator's pattern
    localparam real LOCK_PHASE = 100e-12;

    logic        rst_b = 1'b1;
    logic [1:0]  ratio = 2'd2;
    logic        standby = 1'b0;
    logic        preset_load = 1'b0;
    logic        preset_track = 1'b0;
    logic [4:0]  preset_band = 5'd0;
    logic [13:0] preset_code = 14'd0;
    real         supply = 1.8;
    real         reference_phase = 0.0;

    logic        ref_clk;
    logic        mod_clk;
    logic        bb;
    logic        dco;
    logic        fb;
    logic [2:0]  state;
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

    pll_logic dut (
        .ref_clk, .mod_clk, .rst_b, .bb, .state, .ratio, .standby, .preset_load, .preset_track, .preset_band,
        .preset_code, .coarse_hi_b, .coarse_lo_b, .fine_b, .dither_b, .bypass, .gear, .ring_enable, .div_rst_b,
        .div_ratio, .lock, .cal_fail, .ratio_error
    );

    pll_analog_model analog (
        .coarse_hi_b, .coarse_lo_b, .fine_b, .dither_b, .bypass, .gear, .ring_enable, .div_rst_b, .div_ratio,
        .supply, .reference_phase, .ref_clk, .bb, .dco, .fb, .mod_clk, .state
    );

    // case bookkeeping
    string set_name = "";
    string case_name = "";
    string first_reason;
    int    case_failures;
    int    failures = 0;

    task automatic fail_check(input string reason);
        case_failures++;
        if (case_failures == 1)
            first_reason = reason;
        $display("  %s %s: check failed at %.3f ns: %s", set_name, case_name, $realtime / 1000.0, reason);
    endtask

    task automatic check(input bit ok, input string reason);
        if (!ok)
            fail_check(reason);
    endtask

    function automatic string pick(input bit condition, input string chosen, input string other);
        if (condition)
            return chosen;
        return other;
    endfunction

    task automatic note(input string text);
        $display("  %s %s: %s", set_name, case_name, text);
    endtask

    bit flagged_unknown, flagged_order, flagged_thermometer, flagged_vi;

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        first_reason = "";
        flagged_unknown = 1'b0;
        flagged_order = 1'b0;
        flagged_thermometer = 1'b0;
        flagged_vi = 1'b0;
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("case %s %s: PASS", set_name, case_name);
        else
            $display("case %s %s: FAIL (%0d failed check%s): %s", set_name, case_name, case_failures,
                     pick(case_failures == 1, "", "s"), first_reason);
        failures += case_failures;
    endtask

    // outputs as numbers
    function automatic int zeros(input logic [14:0] bits, input int width);
        int count = 0;
        for (int k = 0; k < width; k++)
            count += (bits[k] === 1'b0);
        return count;
    endfunction

    function automatic int band_out();
        return 8 * zeros({12'b0, coarse_hi_b}, 3) + zeros({8'b0, coarse_lo_b}, 7);
    endfunction

    function automatic int fine_out();
        return zeros(fine_b, 15);
    endfunction

    function automatic bit thermometer_ok(input logic [14:0] bits, input int width);
        int count = zeros(bits, width);
        for (int k = 0; k < width; k++)
            if (bits[k] !== (k >= count))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit outputs_unknown();
        logic [35:0] outputs;
        outputs = {coarse_hi_b, coarse_lo_b, fine_b, dither_b, bypass, gear, ring_enable, div_rst_b, div_ratio,
                   lock, cal_fail, ratio_error};
        for (int k = 0; k < 36; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int ratio_of(input logic [1:0] code);
        return code == 2'd0 ? 4 : code == 2'd1 ? 6 : 8;
    endfunction

    function automatic real ns(input real ps);
        return ps / 1000.0;
    endfunction

    // vi closer to band 0 than half a band step, at the fine code that is shown
    function automatic real band0_margin();
        real step = analog.vi_table[16] - analog.vi_table[0];
        return analog.vi_table[fine_out()] + 0.5 * step - analog.vi_now();
    endfunction

    // reference edges and the cycles since reset
    longint edge_index = 0;
    real    edge_time = 0.0;
    int     edges_in_run = 0;

    task automatic next_edge();
        @(posedge ref_clk);
        #1;
    endtask

    // length of the present run of equal calls, as the logic reads them at each reference edge
    int   call_run = 0;
    logic call_last;

    always @(posedge ref_clk) begin
        #1;
        call_run  = bb === call_last ? call_run + 1 : 1;
        call_last = bb;
    end

    task automatic cycles(input int count);
        repeat (count) next_edge();
    endtask

    // order of vi, ring_enable and the codes, unknown outputs, thermometer form
    always @(negedge ref_clk) begin
        if (rst_b === 1'b1 && edges_in_run > 3 && case_name != "") begin
            if (!flagged_unknown && outputs_unknown()) begin
                flagged_unknown = 1'b1;
                fail_check($sformatf("an output is unknown: coarse %b %b fine %b dither_b %b bypass %b gear %b ring_enable %b div_rst_b %b div_ratio %b lock %b cal_fail %b ratio_error %b",
                                     coarse_hi_b, coarse_lo_b, fine_b, dither_b, bypass, gear, ring_enable, div_rst_b, div_ratio,
                                     lock, cal_fail, ratio_error));
            end
            if (!flagged_order && ring_enable === 1'b0 && band_out() != 0) begin
                flagged_order = 1'b1;
                fail_check($sformatf("band %0d is shown with ring_enable low", band_out()));
            end
            if (!flagged_thermometer && !(thermometer_ok({12'b0, coarse_hi_b}, 3) && thermometer_ok({8'b0, coarse_lo_b}, 7)
                                           && thermometer_ok(fine_b, 15))) begin
                flagged_thermometer = 1'b1;
                fail_check($sformatf("codes not in thermometer form: %b %b %b", coarse_hi_b, coarse_lo_b, fine_b));
            end
        end
    end

    real enable_rise_time = 0.0;
    real enable_fall_time = 0.0;

    always @(ring_enable) begin
        if (rst_b === 1'b1 && case_name != "" && ring_enable !== 1'bx) begin
            if (!flagged_vi && (band_out() != 0 || band0_margin() < 0.0)) begin
                flagged_vi = 1'b1;
                fail_check($sformatf("ring_enable %s with band %0d shown and vi %.4f V, %.2f mV past half a band step above band 0",
                                     pick(ring_enable, "raised", "lowered"), band_out(), analog.vi_now(), -1e3 * band0_margin()));
            end
        end
        if (ring_enable === 1'b1)
            enable_rise_time = $realtime;
        else
            enable_fall_time = $realtime;
    end

    // divider count against the logic's band count; count[n] holds the state sampled two edges before.
    // the band counters leave their reset on the second falling mod_clk edge after rst_b, up to 11 reference
    // cycles after the ring starts in band 0, so the windows are read from 24 cycles of a running ring on
    localparam int HISTORY = 64;
    longint total = 0;
    int     position = 0;
    longint total_at [0:HISTORY-1];
    int     count_at [0:HISTORY-1];
    longint count_valid_from = 0;
    bit     count_armed = 1'b0;
    int     count_error = 0;
    int     worst_count_error [0:SETS-1];
    int     count_windows [0:SETS-1];
    string  count_evidence [0:SETS-1];
    int     set_index = 0;

    function automatic int gray_position(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    always @(state) begin
        if (!$isunknown(state)) begin
            total += (gray_position(state) - position + 8) % 8;
            position = gray_position(state);
        end
    end

    // the modulator must hold a word that the reference side held within FINE_WORD_CYCLES
    logic [8:0] word_at [0:HISTORY-1];
    longint     dco_edges_at [0:HISTORY-1];
    int         running_cycles = 0;
    // the age limit holds from 25 MHz of mod_clk; a case that holds the ring slower sets slow_ring
    bit         slow_ring = 1'b0;
    int         worst_word_age [0:3*SETS-1];
    int         word_changes [0:3*SETS-1];
    string      word_evidence [0:3*SETS-1];

    // a trace of every reference edge between +trace_from_ns and +trace_to_ns, for finding the cause of a failure
    real trace_from = -1.0;
    real trace_to = 0.0;

    initial begin
        if ($value$plusargs("trace_from_ns=%f", trace_from))
            trace_from *= 1000.0;
        if ($value$plusargs("trace_to_ns=%f", trace_to))
            trace_to *= 1000.0;
    end

    // the word that the fine path takes at the last reference edge
    logic [8:0] captured_word = '0;

    // codes of each ratio at its last cycle in lock, as the logic's store keeps them
    int         stored_band [0:2];
    logic [7:0] stored_word [0:2];
    bit         stored_known [0:2];

    // every record of a reference edge is made here, in one block, so that they share its index
    always @(posedge ref_clk) begin
        edge_index++;
        edge_time = $realtime;
        edges_in_run = rst_b === 1'b1 ? edges_in_run + 1 : 0;
        total_at[edge_index % HISTORY] = total;
        captured_word = {dut.modulate, dut.fine_word};
        #1;
        record_count();
        record_word();
        record_publication();
        if (rst_b !== 1'b1) begin
            for (int r = 0; r < 3; r++)
                stored_known[r] = 1'b0;
        end else if (lock === 1'b1 && !$isunknown(div_ratio) && div_ratio != 2'd3) begin
            stored_band[div_ratio] = band_out();
            stored_word[div_ratio] = captured_word[7:0];
            stored_known[div_ratio] = 1'b1;
        end
        if (trace_from >= 0.0 && $realtime >= trace_from && $realtime <= trace_to)
            $display("trace %.3f ns %s band %0d word %h modulator %h gear %0d bypass %b lock %b bb %b phase %.1f ps count %0d ring %b div_rst_b %b ratio %0d",
                     $realtime / 1000.0, case_name, band_out(), captured_word,
                     {dut.fine_path.enabled, dut.fine_path.fine, dut.fine_path.word}, gear, bypass, lock, bb,
                     analog.phase_error * 1e12, dut.band_count.count, ring_enable, div_rst_b, div_ratio);
    end

    task automatic record_count();
        count_at[edge_index % HISTORY] = dut.band_count.count;
        if (rst_b !== 1'b1) begin
            count_valid_from = edge_index + 1000000;
            count_armed = 1'b0;
        end else if (!count_armed && running_cycles >= 24) begin
            count_valid_from = edge_index + 20;
            count_armed = 1'b1;
        end
        if (edge_index >= count_valid_from && edge_index > 20) begin
            count_error = ((count_at[edge_index % HISTORY] - count_at[(edge_index - 16) % HISTORY] + 4096) % 2048)
                        - int'(total_at[(edge_index - 2) % HISTORY] - total_at[(edge_index - 18) % HISTORY]);
            count_windows[set_index]++;
            if ((count_error > 1 || count_error < -1) && count_evidence[set_index] == "")
                count_evidence[set_index] = $sformatf("%s at %.3f ns: %0d dco cycles counted over 16 reference cycles, %0d true",
                    case_name, $realtime / 1000.0,
                    (count_at[edge_index % HISTORY] - count_at[(edge_index - 16) % HISTORY] + 4096) % 2048,
                    total_at[(edge_index - 2) % HISTORY] - total_at[(edge_index - 18) % HISTORY]);
            if ((count_error < 0 ? -count_error : count_error) > worst_count_error[set_index])
                worst_count_error[set_index] = count_error < 0 ? -count_error : count_error;
        end else begin
            count_error = 0;
        end
    endtask

    task automatic record_word();
        int age;
        int slot;
        word_at[edge_index % HISTORY] = captured_word;
        dco_edges_at[edge_index % HISTORY] = analog.dco_edges;
        running_cycles = (rst_b === 1'b1 && edge_index > 1 && analog.dco_edges > dco_edges_at[(edge_index - 1) % HISTORY])
                       ? running_cycles + 1 : 0;
        if (running_cycles > FINE_WORD_CYCLES + 4 && !slow_ring && div_ratio !== 2'd3 && !$isunknown(div_ratio)) begin
            slot = 3 * set_index + div_ratio;
            age = FINE_WORD_CYCLES + 3;
            for (int a = FINE_WORD_CYCLES + 2; a >= 0; a--)
                if (word_at[(edge_index - a) % HISTORY] == {dut.fine_path.enabled, dut.fine_path.fine, dut.fine_path.word})
                    age = a;
            if (word_at[edge_index % HISTORY] != word_at[(edge_index - 1) % HISTORY])
                word_changes[slot]++;
            if (age > worst_word_age[slot])
                worst_word_age[slot] = age;
            if (age > FINE_WORD_CYCLES && word_evidence[slot] == "")
                word_evidence[slot] = $sformatf("first %s at %.3f ns, the modulator holding %h while the reference side held %h to %h",
                    case_name, $realtime / 1000.0, {dut.fine_path.enabled, dut.fine_path.fine, dut.fine_path.word},
                    word_at[(edge_index - FINE_WORD_CYCLES) % HISTORY], word_at[edge_index % HISTORY]);
        end
    endtask

    // fine word crossing to mod_clk
    // the slot that the modulator reads must still hold the word published with its pointer, because a
    // rewrite in between could meet the read at another phase of the two clocks and tear the word
    localparam int PUBLICATIONS = 256;
    logic [2:0] published_last = '0;
    int         publication = 0;
    logic [8:0] publication_word [0:PUBLICATIONS-1];
    real        publication_time [0:PUBLICATIONS-1];
    int         meta_publication = 0, sync_publication = 0;
    real        last_read = 0.0;
    real        read_period = 0.0;
    real        reading_since = 0.0;
    // a word held for a mod_clk period and a reference period must be read; runs of one word on the
    // reference side are counted from the logic's outputs, so that a word never published is seen
    int         word_run = 0;
    logic [8:0] run_word [0:PUBLICATIONS-1];
    real        run_start [0:PUBLICATIONS-1];
    int         read_run = 0;
    int         transfer_reads [0:SETS-1];
    int         torn_reads [0:SETS-1];
    int         lost_words [0:SETS-1];
    real        slowest_read [0:SETS-1];
    string      transfer_evidence [0:SETS-1];

    task automatic record_publication();
        // a read period spans no stop of the ring
        if (ring_enable !== 1'b1 || analog.ring_dead)
            last_read = 0.0;
        if (rst_b !== 1'b1) begin
            publication = 0;
            publication_word[0] = '0;
            publication_time[0] = $realtime;
            published_last = '0;
            word_run = 0;
            run_word[0] = '0;
            run_start[0] = $realtime;
            return;
        end
        if (dut.fine_path.published !== published_last) begin
            publication++;
            publication_word[publication % PUBLICATIONS] = captured_word;
            publication_time[publication % PUBLICATIONS] = edge_time;
            published_last = dut.fine_path.published;
        end
        if (captured_word !== run_word[word_run % PUBLICATIONS]) begin
            word_run++;
            run_word[word_run % PUBLICATIONS] = captured_word;
            run_start[word_run % PUBLICATIONS] = edge_time;
        end
    endtask

    task automatic transfer_fault(input string what);
        if (transfer_evidence[set_index] == "")
            transfer_evidence[set_index] = $sformatf("%s at %.3f ns: %s", case_name, $realtime / 1000.0, what);
    endtask

    always @(posedge mod_clk) begin
        logic [8:0] read;
        int run;
        if (dut.mod_rst_b !== 1'b1 || rst_b !== 1'b1) begin
            meta_publication = 0;
            sync_publication = 0;
            read_run = 0;
            last_read = 0.0;
        end else begin
            read = {dut.fine_path.enabled, dut.fine_path.fine, dut.fine_path.word};
            read_period = last_read > 0.0 ? $realtime - last_read : 0.0;
            last_read = $realtime;
            if (read_period == 0.0)
                reading_since = $realtime;
            transfer_reads[set_index]++;
            if (read_period > slowest_read[set_index])
                slowest_read[set_index] = read_period;
            if (publication - sync_publication < PUBLICATIONS - 1 && read !== publication_word[sync_publication % PUBLICATIONS]) begin
                torn_reads[set_index]++;
                transfer_fault($sformatf("slot %0d read as %h, published as %h %.1f ns before",
                                         dut.fine_path.slot, read, publication_word[sync_publication % PUBLICATIONS],
                                         ($realtime - publication_time[sync_publication % PUBLICATIONS]) / 1000.0));
            end
            // the run read is the one shown when the pointer that the modulator holds was published
            run = -1;
            for (int r = word_run; r >= read_run && run < 0 && word_run - r < PUBLICATIONS - 1; r--)
                if (run_start[r % PUBLICATIONS] <= publication_time[sync_publication % PUBLICATIONS])
                    run = r;
            if (run < 0) begin
                lost_words[set_index]++;
                transfer_fault($sformatf("word %h read after word %h", read, run_word[read_run % PUBLICATIONS]));
            end else begin
                // a word that the ring's stop kept from the modulator is not lost
                for (int r = read_run + 1; read_period > 0.0 && r < run; r++)
                    if (run_start[r % PUBLICATIONS] >= reading_since
                            && run_start[(r + 1) % PUBLICATIONS] - run_start[r % PUBLICATIONS] >= read_period + REFERENCE_PERIOD) begin
                        lost_words[set_index]++;
                        transfer_fault($sformatf("word %h held %.1f ns and never read, the modulator reading every %.1f ns",
                                                 run_word[r % PUBLICATIONS],
                                                 (run_start[(r + 1) % PUBLICATIONS] - run_start[r % PUBLICATIONS]) / 1000.0,
                                                 read_period / 1000.0));
                    end
                read_run = run;
            end
            sync_publication = meta_publication;
            meta_publication = publication;
        end
    end

    // divider releases, each timed against the reference edge
    real release_time = 0.0;
    real release_offset = 0.0;
    real reset_fall_time = 0.0;
    int  releases = 0;

    always @(posedge div_rst_b) begin
        release_time = $realtime;
        release_offset = $realtime - analog.reference_time;
        releases++;
    end

    always @(negedge div_rst_b) reset_fall_time = $realtime;

    // cycle slips: feedback edges against reference edges, counted at the falling reference edge, where
    // every feedback edge within half a period of its reference edge is already in
    longint slip_count = 0;

    always @(negedge ref_clk) slip_count = analog.fb_edges - analog.reference_edges;

    function automatic longint slips();
        return slip_count;
    endfunction

    // shifts of the reference, at most 4 ns on one edge
    task automatic shift_reference(input real seconds);
        int pieces = int'($ceil((seconds < 0 ? -seconds : seconds) / 4e-9));
        for (int k = 0; k < pieces; k++) begin
            @(posedge ref_clk);
            #1000;
            reference_phase += seconds / pieces;
        end
    endtask

    // a fresh start from reset at a ratio
    real reset_release = 0.0;

    task automatic power_up(input logic [1:0] chosen);
        rst_b = 1'b0;
        ratio = chosen;
        standby = 1'b0;
        analog.span_scale = 1.0;
        analog.vi_offset_units = 0.0;
        analog.frequency_forced = 0.0;
        analog.ring_dead = 1'b0;
        supply = analog.vdd_nominal;
        repeat (4) @(posedge ref_clk);
        analog.settle_now();
        #3000 rst_b = 1'b1;
        reset_release = $realtime;
    endtask

    // a case that starts from lock waits for an earlier case's relock, and is skipped without one
    task automatic from_lock(output bit ready);
        wait_lock(COLD_LOCK_CYCLES, ready);
        check(ready, "not in lock before the case, and no lock within 8 us");
        if (ready)
            cycles(40);
    endtask

    // lock held in the tracking gear for 40 cycles, for the cases that disturb a settled loop
    task automatic from_tracking(output bit ready);
        int steady = 0;
        for (int k = 0; k < COLD_LOCK_CYCLES && steady < 40; k++) begin
            next_edge();
            steady = lock === 1'b1 && gear === 2'd0 ? steady + 1 : 0;
        end
        ready = steady >= 40;
        check(ready, "no lock held in the tracking gear for 40 cycles within 8 us");
    endtask

    task automatic wait_lock(input int limit, output bit locked);
        locked = 1'b0;
        for (int k = 0; k < limit && !locked; k++) begin
            next_edge();
            locked = lock === 1'b1;
        end
    endtask

    task automatic wait_gear(input logic [1:0] wanted, input int limit, output bit reached);
        reached = 1'b0;
        for (int k = 0; k < limit && !reached; k++) begin
            next_edge();
            reached = gear === wanted;
        end
    endtask

    // phase error in lock over a number of cycles
    task automatic hold_lock(input int count, input logic [1:0] chosen);
        real worst = 0.0;
        bit dropped = 1'b0;
        longint slipped = slips();
        for (int k = 0; k < count; k++) begin
            next_edge();
            if (lock !== 1'b1)
                dropped = 1'b1;
            if ((analog.phase_error < 0 ? -analog.phase_error : analog.phase_error) > worst)
                worst = analog.phase_error < 0 ? -analog.phase_error : analog.phase_error;
        end
        check(!dropped, $sformatf("lock fell within %0d cycles of being raised", count));
        check(worst <= LOCK_PHASE, $sformatf("phase error reached %.1f ps in lock", worst * 1e12));
        check(slips() == slipped, "feedback slipped a cycle in lock");
        check(div_ratio === chosen, $sformatf("div_ratio %0d in lock at x%0d", div_ratio, ratio_of(chosen)));
    endtask

    // a proportional pair's phase step in one reference period at the present operating point
    function automatic real pair_phase_step(input real unit);
        real slope = analog.span_scale * (analog.oscillator_curve(analog.vc + 1e-3) - analog.oscillator_curve(analog.vc - 1e-3)) / 2e-3;
        return 20e-9 * slope * unit / analog.frequency;
    endfunction

    // cold lock from reset, with the reference moved by start_phase as the divider restarts after the search
    task automatic cold_lock(input logic [1:0] chosen, input real start_phase, output bit locked);
        bit released = 1'b0;
        int releases_before = releases;
        power_up(chosen);
        for (int k = 0; k < COLD_LOCK_CYCLES && !released; k++) begin
            next_edge();
            released = releases >= releases_before + 2;
        end
        check(released, "the divider was never restarted after the search");
        if (start_phase != 0.0)
            shift_reference(start_phase);
        wait_lock(COLD_LOCK_CYCLES - int'(($realtime - reset_release) / REFERENCE_PERIOD), locked);
        check(locked, $sformatf("no lock within 8 us of reset at x%0d", ratio_of(chosen)));
        if (locked)
            note($sformatf("lock %.3f us after reset, band %0d, fine word %h", ($realtime - reset_release) * 1e-6, band_out(), captured_word[7:0]));
    endtask

    task automatic cold_lock_case(input logic [1:0] chosen, input real start_phase);
        bit locked;
        begin_case($sformatf("cold_lock_x%0d_%s10ns", ratio_of(chosen), pick(start_phase > 0, "plus", "minus")));
        cold_lock(chosen, start_phase, locked);
        if (locked)
            hold_lock(32, chosen);
        end_case();
    endtask

    // the reference is moved at each gear shift by four steps of the pair that acted before it, in
    // the sense of the last call, which is the most that a balanced window leaves
    task automatic gear_shift_case();
        bit reached, locked;
        real step;
        bit fell_back = 1'b0;
        begin_case("gear_shift_worst_phase");
        power_up(2'd2);
        wait_gear(2'd2, COLD_LOCK_CYCLES, reached);
        check(reached, "acquisition never began");
        wait_gear(2'd1, COLD_LOCK_CYCLES, reached);
        check(reached, "the middle gear never began");
        if (reached) begin
            step = RUN_LIMIT * pair_phase_step(analog.prop_acquire);
            note($sformatf("reference moved %.0f ps at the shift to the middle gear", (bb ? -step : step) * 1e12));
            reference_phase += bb ? -step : step;
            for (int k = 0; k < COLD_LOCK_CYCLES && gear !== 2'd0; k++) begin
                next_edge();
                fell_back |= gear === 2'd2;
            end
            check(gear === 2'd0, "the tracking gear never began");
            step = RUN_LIMIT * pair_phase_step(analog.prop_middle);
            note($sformatf("reference moved %.0f ps at the shift to the tracking gear", (bb ? -step : step) * 1e12));
            reference_phase += bb ? -step : step;
        end
        wait_lock(COLD_LOCK_CYCLES - int'(($realtime - reset_release) / REFERENCE_PERIOD), locked);
        check(locked, "no lock within 8 us of reset");
        check(!fell_back, "fell back to acquisition after the shift to the middle gear");
        if (locked) begin
            note($sformatf("lock %.3f us after reset", ($realtime - reset_release) * 1e-6));
            hold_lock(32, 2'd2);
        end
        end_case();
    endtask

    // calibration that cannot succeed from a cold start, with the codes of its last trial expected in the
    // registers: the span case's search ends at band 31, a dead ring fails in the first trial at band 16
    task automatic cal_fail_case(input string name, input real span, input bit dead, input int band, input logic [7:0] word);
        bit failed = 1'b0;
        int band_before = -1;
        logic [7:0] word_before;
        begin_case(name);
        power_up(2'd2);
        analog.span_scale = span;
        analog.ring_dead = dead;
        for (int k = 0; k < COLD_LOCK_CYCLES && !failed; k++) begin
            band_before = band_out();
            word_before = captured_word[7:0];
            next_edge();
            failed = cal_fail === 1'b1;
        end
        check(failed, "cal_fail not raised within 8 us of reset");
        if (failed) begin
            note($sformatf("cal_fail %.3f us after reset, band %0d word %h before it", ($realtime - reset_release) * 1e-6,
                           band_before, word_before));
            check(band_before == band && word_before == word,
                  $sformatf("band %0d word %h before cal_fail, not band %0d word %h", band_before, word_before, band, word));
            hold_failed(band, word, 0, dead);
            failed_standby(band, word, 0, 2'd2);
        end
        analog.span_scale = 1.0;
        analog.ring_dead = 1'b0;
        end_case();
    endtask

    function automatic int word_distance(input logic [7:0] a, input logic [7:0] b);
        return a > b ? a - b : b - a;
    endfunction

    // a ratio change to a stored code: codes with bypass high, 0.25 us, divider released on a reference
    // edge, the acquisition pair alone until bb reverses and answers within four calls, then the middle gear;
    // without such a reversal in the pull-in the acquisition integral runs; lock within 1.5 us. The change
    // comes 3 ns after a reference edge and delay_ps later, which sets where the limit cycles stand at each
    // hand-over
    task automatic relock_case(input string name, input logic [1:0] target, input real stale_units,
                               input real delay_ps = 0.0);
        bit ready;
        real start, load_time;
        bit loaded = 1'b0;
        bit released = 1'b0;
        bit acquiring = 1'b0;
        bit middle = 1'b0;
        bit locked = 1'b0;
        bit waiting_flagged = 1'b0;
        int release_count;
        int calls = 0;
        logic last_call;
        int first_reversal = -1;
        int pull_reversal = -1;
        int late_reversal = -1;
        logic [7:0] word_entering;
        bit known;
        int expected_band;
        logic [7:0] expected_word;
        begin_case(name);
        from_lock(ready);
        if (!ready) begin
            end_case();
            return;
        end
        if (div_ratio === target) begin
            fail_check($sformatf("already at x%0d, because an earlier case of the chain was skipped", ratio_of(target)));
            end_case();
            return;
        end
        known = stored_known[target];
        expected_band = stored_band[target];
        expected_word = stored_word[target];
        check(known, "no stored code for the target ratio in this bench run");
        @(posedge ref_clk);
        #(3000.0 + delay_ps);
        ratio = target;
        analog.vi_offset_units += stale_units;
        start = $realtime;
        release_count = releases;

        for (int k = 0; k < RELOCK_CYCLES + 40 && !locked; k++) begin
            next_edge();
            if (!loaded && div_ratio === target) begin
                loaded = 1'b1;
                load_time = edge_time;
                check(bypass === 1'b1, "codes loaded with bypass low");
                check(gear === 2'd3, $sformatf("gear %0d while the codes load", gear));
                check(!known || band_out() == expected_band,
                      $sformatf("band %0d loaded, %0d stored", band_out(), expected_band));
                check(!known || word_distance(captured_word[7:0], expected_word) <= 1,
                      $sformatf("fine word %h loaded, %h stored", captured_word[7:0], expected_word));
            end
            if (loaded && !released && releases > release_count) begin
                released = 1'b1;
                check(release_time - load_time >= 250000.0,
                      $sformatf("divider released %.1f ns after the codes loaded", ns(release_time - load_time)));
                check(release_offset < 1.0 && release_offset > -1.0,
                      $sformatf("divider released %.3f ns from a reference edge", ns(release_offset)));
                check(release_time - reset_fall_time > REFERENCE_PERIOD - 1.0 && release_time - reset_fall_time < REFERENCE_PERIOD + 1.0,
                      $sformatf("divider held in reset for %.3f ns", ns(release_time - reset_fall_time)));
                check(div_ratio === target, "divider released before div_ratio changed");
            end
            if (loaded && !released && !waiting_flagged && (bypass !== 1'b1 || gear !== 2'd3)) begin
                waiting_flagged = 1'b1;
                fail_check($sformatf("bypass %b gear %0d while vi settles", bypass, gear));
            end

            // calls are counted from the edge that enters acquisition; the calls read at that edge
            // and the next were made before the pair acted, so a reversal between them is not the
            // one that ends the pull-in, and after the pull-in the acquisition gear runs as usual
            if (released && !middle && (acquiring || gear === 2'd2)) begin
                if (acquiring && bb !== last_call) begin
                    if (first_reversal < 0)
                        first_reversal = calls;
                    if (late_reversal < 0 && pull_reversal >= 0 && calls - pull_reversal <= 4 && calls <= PULL_IN_CYCLES)
                        late_reversal = calls;
                    if (pull_reversal < 0 && calls >= 2 && calls <= PULL_IN_CYCLES)
                        pull_reversal = calls;
                end
                if (gear === 2'd1) begin
                    middle = 1'b1;
                    check(first_reversal >= 0 && first_reversal <= calls,
                          $sformatf("the middle gear began after %0d calls of acquisition with no reversal of bb", calls));
                    note($sformatf("acquisition pair for %0d calls, middle gear %.3f us after the change", calls, ($realtime - start) * 1e-6));
                end else if (gear !== 2'd2) begin
                    middle = 1'b1;
                    fail_check($sformatf("gear %0d after the acquisition pair", gear));
                end else if (late_reversal >= 0 && calls > late_reversal) begin
                    middle = 1'b1;
                    fail_check($sformatf("still in acquisition %0d cycles after bb reversed", calls - late_reversal));
                end
                // with no reversal in the pull-in, the acquisition integral takes over
                if (calls == PULL_IN_CYCLES)
                    word_entering = captured_word[7:0];
                if (calls == PULL_IN_CYCLES + 3 && late_reversal < 0 && !middle)
                    check(captured_word[7:0] != word_entering,
                          $sformatf("no reversal of bb in %0d cycles of pull-in, and the acquisition integral did not run", PULL_IN_CYCLES));
                acquiring = 1'b1;
                last_call = bb;
                calls++;
            end
            locked = loaded && lock === 1'b1;
        end

        check(loaded, "the codes never loaded");
        check(released, "the divider was never released");
        check(acquiring, "the acquisition pair never acted");
        check(locked && $realtime - start <= 1.5e6,
              pick(locked, $sformatf("lock %.3f us after the ratio change", ($realtime - start) * 1e-6), "no lock within 2.3 us of the ratio change"));
        if (locked)
            note($sformatf("lock %.3f us after the ratio change", ($realtime - start) * 1e-6));
        end_case();
        if (locked)
            cycles(40);
    endtask

    // a first change to a ratio that has never locked searches
    task automatic first_change_case(input logic [1:0] target);
        bit ready;
        int changes = 0;
        int last_band = band_out();
        longint last_change = 0;
        int shortest = 1000;
        bit reached = 1'b0;
        bit locked = 1'b0;
        bit off_mid = 1'b0;
        real start;
        begin_case($sformatf("first_ratio_x%0d_searches", ratio_of(target)));
        from_lock(ready);
        if (!ready) begin
            end_case();
            return;
        end
        @(posedge ref_clk);
        #3000;
        ratio = target;
        start = $realtime;
        for (int k = 0; k < COLD_LOCK_CYCLES && !reached; k++) begin
            next_edge();
            if (band_out() != last_band) begin
                if (changes > 0 && edge_index - last_change < shortest)
                    shortest = edge_index - last_change;
                changes++;
                last_band = band_out();
                last_change = edge_index;
            end
            if (changes > 0 && gear === 2'd3 && k > FINE_WORD_CYCLES + 12 && (fine_out() != 8 || dither_b !== 1'b1))
                off_mid = 1'b1;
            reached = gear === 2'd2;
        end
        check(changes >= 4, $sformatf("%0d band changes before acquisition, a search makes at least 4", changes));
        check(changes < 2 || shortest >= 31, $sformatf("search trials %0d cycles apart", shortest));
        check(!off_mid, "fine code not at 8.0 during the search");
        wait_lock(COLD_LOCK_CYCLES, locked);
        check(locked, "no lock after the search");
        if (locked)
            note($sformatf("search and lock %.3f us after the change", ($realtime - start) * 1e-6));
        end_case();
        if (locked)
            cycles(40);
    endtask

    // ratio 3 and a one-cycle glitch keep the codes
    task automatic codes_kept(input int count, input int band_before, input logic [7:0] word_before, input logic [1:0] ratio_before,
                              input string what);
        bit moved = 1'b0;
        int pulses = releases;
        for (int k = 0; k < count; k++) begin
            next_edge();
            if (!moved && (band_out() != band_before || word_distance(captured_word[7:0], word_before) > 16
                           || div_ratio !== ratio_before || gear === 2'd2 || gear === 2'd3)) begin
                moved = 1'b1;
                fail_check($sformatf("%s: band %0d fine word %h div_ratio %0d gear %0d, was band %0d word %h div_ratio %0d",
                                     what, band_out(), captured_word[7:0], div_ratio, gear, band_before, word_before, ratio_before));
            end
        end
        check(releases == pulses, $sformatf("%s: the divider was restarted", what));
    endtask

    task automatic invalid_ratio_cases();
        bit ready;
        int band_before;
        logic [7:0] word_before;
        logic [1:0] ratio_before = ratio;
        bit raised;

        begin_case("ratio_3");
        from_lock(ready);
        if (!ready) begin
            end_case();
            return;
        end
        ratio_before = ratio;
        band_before = band_out();
        word_before = captured_word[7:0];
        @(posedge ref_clk);
        #3000 ratio = 2'd3;
        raised = 1'b0;
        for (int k = 0; k < 6 && !raised; k++) begin
            next_edge();
            raised = ratio_error === 1'b1;
        end
        check(raised, "ratio_error not raised within 6 cycles of ratio 3");
        codes_kept(20, band_before, word_before, ratio_before, "with ratio 3");
        @(posedge ref_clk);
        #3000 ratio = ratio_before;
        cycles(6);
        check(ratio_error === 1'b0, "ratio_error still high 6 cycles after a valid ratio returned");
        codes_kept(20, band_before, word_before, ratio_before, "after ratio 3");
        end_case();

        begin_case("ratio_glitch");
        band_before = band_out();
        word_before = captured_word[7:0];
        @(posedge ref_clk);
        #3000 ratio = ratio_before == 2'd2 ? 2'd1 : 2'd2;
        @(posedge ref_clk);
        #3000 ratio = ratio_before;
        raised = 1'b0;
        for (int k = 0; k < 6 && !raised; k++) begin
            next_edge();
            raised = ratio_error === 1'b1;
        end
        check(raised, "ratio_error not raised within 6 cycles of a one-cycle glitch");
        codes_kept(30, band_before, word_before, ratio_before, "after a one-cycle glitch");
        end_case();
    endtask

    // reset values, right after an asynchronous reset
    task automatic check_reset_values(input string when);
        check(!outputs_unknown(), $sformatf("unknown output %s", when));
        check(ring_enable === 1'b0 && band_out() == 0 && fine_out() == 0 && dither_b === 1'b1,
              $sformatf("%s: ring_enable %b band %0d fine %0d dither_b %b", when, ring_enable, band_out(), fine_out(), dither_b));
        check(lock === 1'b0 && cal_fail === 1'b0 && ratio_error === 1'b0 && gear === 2'd3,
              $sformatf("%s: lock %b cal_fail %b ratio_error %b gear %0d", when, lock, cal_fail, ratio_error, gear));
    endtask

    task automatic reset_during_search_case();
        bit searching = 1'b0;
        bit locked;
        int changes = 0;
        int last_band = 0;
        begin_case("reset_during_search");
        power_up(2'd2);
        // the third trial begins with the second band change after band 16 is shown
        for (int k = 0; k < COLD_LOCK_CYCLES && !searching; k++) begin
            next_edge();
            if (band_out() != last_band && last_band != 0)
                changes++;
            last_band = band_out();
            searching = changes == 2;
        end
        check(searching, "the search never reached its third trial");
        cycles(7);
        #7300 rst_b = 1'b0;
        #1000 check_reset_values("1 ns into a reset during the search");
        cycles(5);
        #3000 rst_b = 1'b1;
        reset_release = $realtime;
        wait_lock(COLD_LOCK_CYCLES, locked);
        check(locked, "no lock within 8 us of the reset's release");
        end_case();
    endtask

    task automatic reset_during_transfer_case();
        bit reached, locked;
        bit in_flight = 1'b0;
        begin_case("reset_during_word_transfer");
        power_up(2'd2);
        wait_gear(2'd2, COLD_LOCK_CYCLES, reached);
        check(reached, "acquisition never began");
        cycles(5);
        // a word published on the reference side, on its way through the modulator's synchroniser
        for (int k = 0; k < 20 && !in_flight; k++) begin
            @(posedge mod_clk);
            #500;
            in_flight = dut.fine_path.published_meta != dut.fine_path.published_sync
                     && {dut.fine_path.enabled, dut.fine_path.fine, dut.fine_path.word} != captured_word;
        end
        check(in_flight, "no word in flight to the modulator found");
        rst_b = 1'b0;
        #1000 check_reset_values("1 ns into a reset during a word transfer");
        cycles(5);
        #3000 rst_b = 1'b1;
        reset_release = $realtime;
        wait_lock(COLD_LOCK_CYCLES, locked);
        check(locked, "no lock within 8 us of the reset's release");
        end_case();
    endtask

    // the reference swept over one mod_clk period in 50 ps steps, with the ring held at 400 MHz and
    // the logic at ratio 4, where its search fails and nothing restarts the divider
    task automatic band_count_sweep_case();
        bit failed = 1'b0;
        int bad = 0;
        int worst = 0;
        string first = "";
        begin_case("band_count_phase_sweep");
        power_up(2'd0);
        analog.frequency_forced = 400e6;
        for (int k = 0; k < COLD_LOCK_CYCLES && !failed; k++) begin
            next_edge();
            failed = cal_fail === 1'b1;
        end
        check(failed, "the search at ratio 4 with the ring at 400 MHz did not fail, so the sweep would be disturbed");
        cycles(20);

        // off the 50 ps grid on which reference and ring edges could coincide
        @(posedge ref_clk);
        #1000 reference_phase += 17e-12;
        for (int step = 0; step < 401 + 18; step++) begin
            @(posedge ref_clk);
            #1000;
            if (step < 401)
                reference_phase += 50e-12;
            if (step >= 18 && count_error != 0) begin
                if (first == "")
                    first = $sformatf("at %.3f ns, phase step %0d: error %0d", $realtime / 1000.0, step - 18, count_error);
                if ((count_error < 0 ? -count_error : count_error) > 1)
                    bad++;
                if ((count_error < 0 ? -count_error : count_error) > worst)
                    worst = count_error < 0 ? -count_error : count_error;
            end
        end
        check(bad == 0, $sformatf("count error over one dco cycle at %0d of 401 phases, worst %0d, first %s", bad, worst, first));
        note($sformatf("worst count error %0d dco cycles over 401 phases", worst));
        analog.frequency_forced = 0.0;
        end_case();
    endtask

    // lock and loss of lock
    task automatic one_sign_case(input string suffix);
        bit ready;
        int run = 1;
        logic last_call;
        bit dropped = 1'b0;
        bit shifted = 1'b0;
        bit back = 1'b0;
        bit late = 1'b0;
        real worst = 0.0;
        longint slipped = slips();
        begin_case({"one_sign_run_in_lock", suffix});
        from_tracking(ready);
        if (!ready) begin
            end_case();
            return;
        end
        slipped = slips();
        check(gear === 2'd0, "not in the tracking gear before the step");
        analog.vi_offset_units += 1.0;
        // the run counts calls of the same sign made before the step too, as the logic's rule does
        for (int k = 0; k < 300 && !back; k++) begin
            next_edge();
            #1;
            run = call_run;
            if (lock !== 1'b1 && !dropped) begin
                dropped = 1'b1;
                fail_check($sformatf("lock fell after a run of %0d calls of one sign", run));
            end
            if (!shifted && !late && run >= ONE_SIGN_CYCLES + 2) begin
                late = 1'b1;
                fail_check($sformatf("still in gear %0d after %0d calls of one sign", gear, run));
            end
            if (gear === 2'd1 && !shifted) begin
                shifted = 1'b1;
                check(run >= ONE_SIGN_CYCLES - 1, $sformatf("middle gear after a run of only %0d", run));
                note($sformatf("middle gear after a run of %0d calls", run));
            end
            if ((analog.phase_error < 0 ? -analog.phase_error : analog.phase_error) > worst)
                worst = analog.phase_error < 0 ? -analog.phase_error : analog.phase_error;
            back = shifted && gear === 2'd0;
        end
        check(shifted, "no fall-back to the middle gear");
        check(back, "no return to the tracking gear within 6 us");
        check(worst < 5e-9 && slips() == slipped,
              $sformatf("the frequency step moved the phase %.2f ns, so it is no test of the one-sign rule", worst * 1e9));
        note($sformatf("largest phase error %.0f ps", worst * 1e12));
        analog.vi_offset_units -= 1.0;
        end_case();
    endtask

    // the reference moved so that the phase error becomes target; a phase within a quarter period
    // must keep the lock flag, one past a quarter and a dco cycle must drop it while it lasts
    task automatic phase_step_case(input string name, input real target, input bit must_lose);
        bit ready;
        bit dropped = 1'b0;
        bit returned = 1'b0;
        bit locked;
        int waited = 0;
        real worst = 0.0;
        real step;
        real quarter = 5e-9;
        longint slipped;
        begin_case(name);
        from_tracking(ready);
        if (!ready) begin
            end_case();
            return;
        end
        slipped = slips();
        step = analog.phase_error - target;
        shift_reference(step);
        for (int k = 0; k < (must_lose ? 100 : 400) && !dropped; k++) begin
            next_edge();
            dropped = lock !== 1'b1;
            waited = k + 1;
            returned |= (analog.phase_error < 0 ? -analog.phase_error : analog.phase_error) < quarter;
            if ((analog.phase_error < 0 ? -analog.phase_error : analog.phase_error) > worst)
                worst = analog.phase_error < 0 ? -analog.phase_error : analog.phase_error;
        end
        if (must_lose) begin
            check(dropped && !returned, pick(dropped, $sformatf("lock fell %0d cycles after the step, after the phase came back within a quarter period", waited),
                                                      $sformatf("lock held while the phase error reached %.0f ps and for 100 cycles after, phase error now %.0f ps",
                                                                worst * 1e12, analog.phase_error * 1e12)));
        end else begin
            check(!dropped, $sformatf("lock fell %0d cycles after the step, gear %0d, largest phase error %.0f ps", waited, gear, worst * 1e12));
            check(worst < quarter && slips() == slipped,
                  $sformatf("the phase reached %.2f ns, so the step is no test of a phase within a quarter period", worst * 1e9));
        end
        note($sformatf("reference moved %.2f ns, largest phase error %.0f ps", step * 1e9, worst * 1e12));
        end_case();
        if (lock !== 1'b1) begin
            wait_lock(COLD_LOCK_CYCLES, locked);
            if (locked)
                cycles(40);
        end
    endtask

    task automatic slip_case(input string suffix);
        bit ready;
        bit dropped = 1'b0;
        bit locked;
        longint slipped = slips();
        longint slip_edge = -1;
        begin_case({"loss_of_lock_slip", suffix});
        from_tracking(ready);
        if (!ready) begin
            end_case();
            return;
        end
        slipped = slips();
        analog.vi_offset_units += 20.0;
        for (int k = 0; k < 100 && !dropped; k++) begin
            next_edge();
            if (slips() != slipped && slip_edge < 0)
                slip_edge = edge_index;
            dropped = lock !== 1'b1;
        end
        check(dropped, "lock held for 100 cycles of a 20-unit frequency step");
        check(slip_edge < 0 || edge_index <= slip_edge + 2,
              $sformatf("lock fell %0d cycles after feedback slipped a cycle", edge_index - slip_edge));
        note(pick(slip_edge < 0, "lock fell before a slip", "lock fell after a slip"));
        analog.vi_offset_units -= 20.0;
        end_case();
        wait_lock(COLD_LOCK_CYCLES, locked);
        if (locked)
            cycles(40);
    endtask

    // a slow drift carries the code to an end, where the band must hop before lock may fall
    task automatic code_end_case(input string suffix);
        bit ready;
        real direction;
        int band_before;
        bit hopped = 1'b0;
        bit dropped = 1'b0;
        bit at_end = 1'b0;
        real worst = 0.0;
        longint slipped = slips();
        begin_case({"code_end_in_lock", suffix});
        from_tracking(ready);
        if (!ready) begin
            end_case();
            return;
        end
        band_before = band_out();
        slipped = slips();
        direction = captured_word[7] ? -1.0 : 1.0;
        for (int k = 0; k < 1500 && !hopped && !dropped; k++) begin
            next_edge();
            analog.vi_offset_units += direction * DRIFT_UNITS;
            at_end |= captured_word[7:0] == 8'hff || captured_word[7:0] == 8'h00;
            hopped = band_out() != band_before;
            if ((analog.phase_error < 0 ? -analog.phase_error : analog.phase_error) > worst)
                worst = analog.phase_error < 0 ? -analog.phase_error : analog.phase_error;
            if (lock !== 1'b1) begin
                dropped = 1'b1;
                check(hopped, $sformatf("lock fell at band %0d fine word %h gear %0d with no band hop, largest phase error %.0f ps",
                                        band_out(), captured_word[7:0], gear, worst * 1e12));
            end
        end
        check(at_end || hopped || dropped, "the drift did not carry the code to an end");
        check(hopped, $sformatf("no band hop, band %0d fine word %h", band_out(), captured_word[7:0]));
        check(worst < 5e-9 && slips() == slipped,
              $sformatf("the drift moved the phase %.2f ns, so it is no test of the band hop", worst * 1e9));
        if (hopped)
            check(band_out() - band_before == (direction < 0 ? 1 : -1),
                  $sformatf("band hopped from %0d to %0d", band_before, band_out()));
        note($sformatf("drift of %.2f units, band %0d to %0d", analog.vi_offset_units, band_before, band_out()));
        end_case();
    endtask

    // lock and loss of lock from one cold start; a phase step to a quarter period and one dco cycle
    // beyond must drop the flag, because the count that sees the phase may read one cycle short
    task automatic lock_rules(input logic [1:0] chosen);
        bit locked;
        string suffix = $sformatf("_x%0d", ratio_of(chosen));
        begin_case({"lock_rules_start", suffix});
        cold_lock(chosen, 0.0, locked);
        end_case();
        one_sign_case(suffix);
        phase_step_case({"phase_step_below_quarter", suffix}, 2e-9, 1'b0);
        phase_step_case({"loss_of_lock_phase", suffix}, -(5e-9 + 20e-9 / ratio_of(chosen) + 1e-9), 1'b1);
        slip_case(suffix);
        code_end_case(suffix);
    endtask

    // start order and standby
    task automatic start_order_case(input logic [1:0] chosen, output bit locked);
        bit enabled = 1'b0;
        bit loaded = 1'b0;
        real load_time;
        begin_case($sformatf("start_order_x%0d", ratio_of(chosen)));
        power_up(chosen);
        for (int k = 0; k < 40 && !loaded; k++) begin
            next_edge();
            if (!enabled && ring_enable === 1'b1) begin
                enabled = 1'b1;
                check(band_out() == 0, $sformatf("ring_enable raised with band %0d", band_out()));
            end
            if (band_out() != 0) begin
                loaded = 1'b1;
                load_time = edge_time;
                check(enabled, "codes loaded before ring_enable");
            end
        end
        check(enabled && loaded, "ring_enable or the codes never came");
        if (enabled && loaded)
            check(load_time > enable_rise_time && load_time - enable_rise_time <= 250000.0,
                  $sformatf("codes loaded %.1f ns after ring_enable", ns(load_time - enable_rise_time)));
        wait_lock(COLD_LOCK_CYCLES, locked);
        check(locked, "no lock within 8 us of reset");
        end_case();
    endtask

    task automatic standby_case(input logic [1:0] chosen);
        bit ready;
        int band_before;
        logic [7:0] word_before;
        bit down = 1'b0;
        bit up = 1'b0;
        bit loaded = 1'b0;
        bit locked = 1'b0;
        longint edges_stopped;
        begin_case($sformatf("standby_x%0d", ratio_of(chosen)));
        from_lock(ready);
        if (!ready) begin
            end_case();
            return;
        end
        band_before = band_out();
        word_before = captured_word[7:0];
        @(posedge ref_clk);
        #3000 standby = 1'b1;
        for (int k = 0; k < 50 && !down; k++) begin
            next_edge();
            down = ring_enable === 1'b0;
        end
        check(down, "the ring still enabled 1 us into standby");
        check(lock === 1'b0, "lock held in standby");
        #100000;
        edges_stopped = analog.dco_edges;
        cycles(50);
        check(analog.dco_edges == edges_stopped, "the ring runs in standby");
        check(ring_enable === 1'b0 && band_out() == 0 && cal_fail === 1'b0,
              $sformatf("in standby: ring_enable %b band %0d cal_fail %b", ring_enable, band_out(), cal_fail));
        @(posedge ref_clk);
        #3000 standby = 1'b0;
        for (int k = 0; k < 20 && !loaded; k++) begin
            next_edge();
            up |= ring_enable === 1'b1;
            if (band_out() != 0) begin
                loaded = 1'b1;
                check(up, "codes loaded before ring_enable");
                check(band_out() == band_before, $sformatf("band %0d after standby, %0d before", band_out(), band_before));
                check(word_distance(captured_word[7:0], word_before) <= 1,
                      $sformatf("fine word %h after standby, %h before", captured_word[7:0], word_before));
            end
        end
        check(up && loaded, "ring_enable or the codes never came back after standby");
        wait_lock(RELOCK_CYCLES + 20, locked);
        check(locked && $realtime - enable_rise_time <= 1.5e6,
              pick(locked, $sformatf("lock %.3f us after ring_enable", ($realtime - enable_rise_time) * 1e-6),
                   "no lock within 1.9 us of ring_enable after standby"));
        if (locked)
            note($sformatf("lock %.3f us after ring_enable", ($realtime - enable_rise_time) * 1e-6));
        end_case();
    endtask

    // failures: the codes held in the logic's registers and its store, against values the case expects
    function automatic real band_frequency(input int band, input int fine);
        return analog.oscillator_curve(analog.follower_curve(analog.vi_table[16 * band + fine]));
    endfunction

    // the store's entries, one by one, because a variable index into the packed store is not allowed here
    function automatic logic store_valid_of(input int r);
        case (r)
            0: return dut.control.now.store_valid[0];
            1: return dut.control.now.store_valid[1];
            default: return dut.control.now.store_valid[2];
        endcase
    endfunction

    function automatic int store_band_of(input int r);
        case (r)
            0: return dut.control.now.store_band[0];
            1: return dut.control.now.store_band[1];
            default: return dut.control.now.store_band[2];
        endcase
    endfunction

    function automatic logic [7:0] store_word_of(input int r);
        case (r)
            0: return dut.control.now.store_code[0][13:6];
            1: return dut.control.now.store_code[1][13:6];
            default: return dut.control.now.store_code[2][13:6];
        endcase
    endfunction

    // the store also takes the code at the edge where a ratio change or standby ends the lock, one tracking
    // step past the bench's record, so the word may differ by one
    task automatic check_store(input string when);
        for (int r = 0; r < 3; r++) begin
            if (stored_known[r])
                check(store_valid_of(r) === 1'b1 && store_band_of(r) == stored_band[r] && word_distance(store_word_of(r), stored_word[r]) <= 1,
                      $sformatf("%s: store of x%0d valid %b band %0d word %h, band %0d word %h at its last cycle in lock",
                                when, ratio_of(r), store_valid_of(r), store_band_of(r), store_word_of(r), stored_band[r], stored_word[r]));
            else
                check(store_valid_of(r) === 1'b0,
                      $sformatf("%s: store of x%0d valid, with no lock at x%0d since reset", when, ratio_of(r), ratio_of(r)));
        end
    endtask

    task automatic check_held(input string when, input int band, input logic [7:0] word, input int spread);
        check(dut.control.now.band == band && word_distance(dut.control.now.code[13:6], word) <= spread,
              $sformatf("%s: registers hold band %0d word %h, band %0d word %h before the failure",
                        when, dut.control.now.band, dut.control.now.code[13:6], band, word));
        check_store(when);
    endtask

    // 100 cycles in the failed state; a running ring keeps the codes, a stopped one goes to band 0
    task automatic hold_failed(input int band, input logic [7:0] word, input int spread, input bit stopping);
        bit moved = 1'b0;
        for (int k = 0; k < 100 && !moved; k++) begin
            next_edge();
            if (cal_fail !== 1'b1 || lock !== 1'b0 || band_out() != (stopping ? 0 : band)
                    || (!stopping && k > FINE_WORD_CYCLES && fine_out() != word[7:4])) begin
                moved = 1'b1;
                fail_check($sformatf("after cal_fail: ring_enable %b band %0d fine %0d cal_fail %b lock %b, band %0d fine %0d before",
                                     ring_enable, band_out(), fine_out(), cal_fail, lock, band, word[7:4]));
            end
        end
        check(stopping || ring_enable === 1'b1, "the ring stopped after a failure with the ring running");
        check_held("100 cycles after cal_fail", band, word, spread);
    endtask

    // standby from the failed state: vi to band 0, the ring stops, and the codes stay in the registers and the store
    task automatic failed_standby(input int band, input logic [7:0] word, input int spread, input logic [1:0] next_ratio);
        bit down = 1'b0;
        longint edges_stopped;
        @(posedge ref_clk);
        #3000 standby = 1'b1;
        ratio = next_ratio;
        // a ring that is already stopped still waits out the 13 cycles for vi
        for (int k = 0; k < 50 && !down; k++) begin
            next_edge();
            down = ring_enable === 1'b0 && k >= 16;
        end
        check(down && ring_enable === 1'b0, "the ring still enabled 1 us into standby");
        analog.span_scale = 1.0;
        analog.vi_offset_units = 0.0;
        analog.ring_dead = 1'b0;
        edges_stopped = analog.dco_edges;
        cycles(30);
        check(analog.dco_edges == edges_stopped, "the ring runs in standby");
        check(band_out() == 0 && lock === 1'b0, $sformatf("in standby: band %0d lock %b", band_out(), lock));
        check_held("in standby", band, word, spread);
    endtask

    // standby from the failed state: the ring stops at band 0 with the codes held, and the release relocks
    // at relock_ratio from its stored codes
    task automatic failed_standby_case(input string name, input bit ready, input int band, input logic [7:0] word,
                                       input int spread, input logic [1:0] relock_ratio);
        bit up = 1'b0;
        bit loaded = 1'b0;
        bit locked = 1'b0;
        begin_case(name);
        if (!ready || cal_fail !== 1'b1) begin
            fail_check("not in the failed state");
            end_case();
            return;
        end
        check(stored_known[relock_ratio], $sformatf("no stored code for x%0d in this bench run", ratio_of(relock_ratio)));
        failed_standby(band, word, spread, relock_ratio);
        @(posedge ref_clk);
        #3000 standby = 1'b0;
        for (int k = 0; k < 20 && !loaded; k++) begin
            next_edge();
            up |= ring_enable === 1'b1;
            if (band_out() != 0) begin
                loaded = 1'b1;
                check(up, "codes loaded before ring_enable");
                check(cal_fail === 1'b0, "cal_fail still high as the codes load after standby");
                check(band_out() == stored_band[relock_ratio] && word_distance(captured_word[7:0], stored_word[relock_ratio]) <= 1,
                      $sformatf("band %0d word %h loaded after standby, band %0d word %h stored at x%0d", band_out(),
                                captured_word[7:0], stored_band[relock_ratio], stored_word[relock_ratio], ratio_of(relock_ratio)));
            end
        end
        check(up && loaded, "ring_enable or the codes never came back after standby");
        wait_lock(RELOCK_CYCLES + 20, locked);
        check(locked && $realtime - enable_rise_time <= 1.5e6 && div_ratio === relock_ratio,
              pick(locked, $sformatf("lock %.3f us after ring_enable at x%0d", ($realtime - enable_rise_time) * 1e-6, ratio_of(div_ratio)),
                   "no lock within 1.9 us of ring_enable after standby"));
        if (locked)
            note($sformatf("lock %.3f us after ring_enable", ($realtime - enable_rise_time) * 1e-6));
        end_case();
        if (locked)
            cycles(40);
    endtask

    // after a lock at x6, x8 with the ring scaled so that the search keeps band 31 with its middle 4% slow;
    // acquisition runs the fine code to the top, where the band hop would leave the table
    task automatic hop_search_case();
        bit locked;
        bit searched = 1'b0;
        bit failed = 1'b0;
        int band_before = -1;
        logic [7:0] word_before;
        begin_case("cal_fail_hop_past_band_31_after_search");
        cold_lock(2'd1, 0.0, locked);
        if (!locked) begin
            end_case();
            failed_standby_case("standby_from_failed_hop_past_band_31_after_search", 1'b0, 0, '0, 0, 2'd1);
            return;
        end
        cycles(40);
        @(posedge ref_clk);
        #3000 ratio = 2'd2;
        for (int k = 0; k < 10 && lock === 1'b1; k++)
            next_edge();
        analog.span_scale = 0.96 * 400e6 / band_frequency(31, 8);
        for (int k = 0; k < COLD_LOCK_CYCLES && !searched && cal_fail !== 1'b1; k++) begin
            next_edge();
            searched = gear === 2'd2;
        end
        check(searched && band_out() == 31,
              $sformatf("the search ended at band %0d with cal_fail %b, not in acquisition at band 31", band_out(), cal_fail));
        for (int k = 0; k < COLD_LOCK_CYCLES && !failed; k++) begin
            band_before = band_out();
            word_before = captured_word[7:0];
            next_edge();
            failed = cal_fail === 1'b1;
        end
        check(failed, "cal_fail not raised within 8 us of the search");
        if (failed) begin
            note($sformatf("cal_fail at band %0d word %h", band_before, word_before));
            check(band_before == 31 && word_before >= 8'hfc,
                  $sformatf("band %0d word %h before cal_fail, not band 31 within a quarter unit of the top", band_before, word_before));
            hold_failed(31, 8'hff, 3, 1'b0);
        end
        end_case();
        failed_standby_case("standby_from_failed_hop_past_band_31_after_search", failed, 31, 8'hff, 3, 2'd1);
    endtask

    // after a lock at x6, x8 with the ring scaled so that it locks in band 0 at fine code 10 (band 31 at 5),
    // then vi drifts until the fine code reaches the end, where the band hop would leave the table
    task automatic hop_lock_case(input bit top);
        bit locked;
        bit failed = 1'b0;
        bit left = 1'b0;
        int end_band = top ? 31 : 0;
        logic [7:0] end_word = top ? 8'hff : 8'h00;
        int band_before = -1;
        logic [7:0] word_before;
        int drift_cycles = 0;
        int lock_cycles = -1;
        string name = $sformatf("hop_past_band_%0d_in_lock", end_band);
        begin_case({"cal_fail_", name});
        cold_lock(2'd1, 0.0, locked);
        if (locked) begin
            cycles(40);
            @(posedge ref_clk);
            #3000 ratio = 2'd2;
            for (int k = 0; k < 10 && lock === 1'b1; k++)
                next_edge();
            analog.span_scale = 400e6 / band_frequency(end_band, top ? 5 : 10);
            wait_lock(COLD_LOCK_CYCLES, locked);
            check(locked, $sformatf("no lock at x8 in band %0d within 8 us", end_band));
        end
        if (!locked) begin
            end_case();
            failed_standby_case({"standby_from_failed_", name}, 1'b0, 0, '0, 0, 2'd1);
            return;
        end
        cycles(40);
        check(band_out() == end_band, $sformatf("locked in band %0d, not band %0d", band_out(), end_band));
        for (int k = 0; k < 4 * COLD_LOCK_CYCLES && !failed; k++) begin
            band_before = band_out();
            word_before = captured_word[7:0];
            next_edge();
            analog.vi_offset_units += top ? -DRIFT_UNITS : DRIFT_UNITS;
            drift_cycles++;
            if (!left && lock !== 1'b1)
                lock_cycles = drift_cycles;
            left |= lock !== 1'b1;
            failed = cal_fail === 1'b1;
        end
        check(left, "lock held through the drift");
        check(failed, "cal_fail not raised within 32 us of drift");
        if (failed) begin
            note($sformatf("cal_fail at band %0d word %h after %.2f units of drift, %0d cycles after lock fell", band_before,
                           word_before, analog.vi_offset_units, drift_cycles - lock_cycles));
            check(band_before == end_band && word_distance(word_before, end_word) <= 3,
                  $sformatf("band %0d word %h before cal_fail, not band %0d within a quarter unit of the end", band_before,
                            word_before, end_band));
            hold_failed(end_band, end_word, 3, 1'b0);
        end
        // the drift stands for a supply change, which ends with the failure
        analog.vi_offset_units = 0.0;
        end_case();
        failed_standby_case({"standby_from_failed_", name}, failed, end_band, end_word, 3, 2'd1);
    endtask

    // the ring stops in lock at x6: lock falls, cal_fail rises, vi returns to band 0 and ring_enable falls
    task automatic ring_stop_case();
        bit locked;
        bit left = 1'b0;
        bit failed = 1'b0;
        bit down = 1'b0;
        int band_lock;
        logic [7:0] word_lock;
        int fail_cycles = 0;
        int down_cycles = 0;
        begin_case("ring_stop_in_lock_x6");
        cold_lock(2'd1, 0.0, locked);
        if (locked) begin
            cycles(40);
            check(lock === 1'b1 && stored_known[1], "lock fell before the ring stopped");
        end
        if (!locked || lock !== 1'b1) begin
            end_case();
            failed_standby_case("standby_from_failed_ring_x6", 1'b0, 0, '0, 0, 2'd1);
            return;
        end
        band_lock = stored_band[1];
        word_lock = stored_word[1];
        @(posedge ref_clk);
        #3000 analog.ring_dead = 1'b1;
        for (int k = 0; k < 60 && !down; k++) begin
            next_edge();
            left |= lock !== 1'b1;
            if (!failed && cal_fail === 1'b1) begin
                failed = 1'b1;
                fail_cycles = k + 1;
            end
            down = ring_enable === 1'b0;
            down_cycles = k + 1;
        end
        check(left, "lock held with the ring stopped");
        check(failed && fail_cycles <= DEAD_RING_CYCLES, pick(failed, $sformatf("cal_fail %0d cycles after the ring stopped", fail_cycles),
                                                "no cal_fail within 60 cycles of the ring stopping"));
        check(down, "ring_enable still high 60 cycles after the ring stopped");
        check(band_out() == 0, $sformatf("band %0d with the ring stopped", band_out()));
        note($sformatf("cal_fail %0d and ring_enable low %0d cycles after the ring stopped", fail_cycles, down_cycles));
        check_held("with the ring stopped", band_lock, word_lock, 1);
        end_case();
        failed_standby_case("standby_from_failed_ring_x6", failed && down, band_lock, word_lock, 1, 2'd1);
    endtask

    // standby in the second trial of the search of x4, left at x6 through its stored codes
    task automatic standby_search_case();
        bit ready;
        bit searching = 1'b0;
        bit down = 1'b0;
        bit up = 1'b0;
        bit loaded = 1'b0;
        bit locked = 1'b0;
        bit started = 1'b0;
        begin_case("standby_during_search");
        from_lock(ready);
        if (!ready || div_ratio !== 2'd1 || stored_known[0]) begin
            if (ready)
                fail_check($sformatf("x%0d locked, x4 %s stored, not the chain's x6 with no x4 code", ratio_of(div_ratio),
                                     pick(stored_known[0], "already", "not")));
            end_case();
            return;
        end
        @(posedge ref_clk);
        #3000 ratio = 2'd0;
        for (int k = 0; k < 200 && !searching; k++) begin
            next_edge();
            started |= lock === 1'b0 && band_out() == 16;
            searching = started && band_out() != 16;
        end
        check(searching, "the search of x4 never reached its second trial");
        cycles(7);
        check(gear === 2'd3 && cal_fail === 1'b0, $sformatf("gear %0d cal_fail %b in the search", gear, cal_fail));
        @(posedge ref_clk);
        #3000 standby = 1'b1;
        for (int k = 0; k < 50 && !down; k++) begin
            next_edge();
            down = ring_enable === 1'b0;
        end
        check(down, "the ring still enabled 1 us into standby");
        check(lock === 1'b0 && cal_fail === 1'b0 && band_out() == 0,
              $sformatf("in standby: lock %b cal_fail %b band %0d", lock, cal_fail, band_out()));
        check_store("in standby from the search");
        ratio = 2'd1;
        cycles(30);
        @(posedge ref_clk);
        #3000 standby = 1'b0;
        for (int k = 0; k < 20 && !loaded; k++) begin
            next_edge();
            up |= ring_enable === 1'b1;
            if (band_out() != 0) begin
                loaded = 1'b1;
                check(up, "codes loaded before ring_enable");
                check(band_out() == stored_band[1] && word_distance(captured_word[7:0], stored_word[1]) <= 1,
                      $sformatf("band %0d word %h loaded after standby, band %0d word %h stored at x6", band_out(),
                                captured_word[7:0], stored_band[1], stored_word[1]));
            end
        end
        check(up && loaded, "ring_enable or the codes never came back after standby");
        wait_lock(RELOCK_CYCLES + 20, locked);
        check(locked && $realtime - enable_rise_time <= 1.5e6 && div_ratio === 2'd1,
              pick(locked, $sformatf("lock %.3f us after ring_enable at x%0d", ($realtime - enable_rise_time) * 1e-6, ratio_of(div_ratio)),
                   "no lock within 1.9 us of ring_enable after standby"));
        if (locked)
            note($sformatf("lock %.3f us after ring_enable", ($realtime - enable_rise_time) * 1e-6));
        end_case();
        if (locked)
            cycles(40);
    endtask

    // the slowest mod_clk of a search, band 0 at the fast corner, about 7.5 MHz: standby in the search of x8,
    // left at x4, so the stored codes load while the ring is held at 60 MHz, with the modulator's pointer
    // from before standby; the word must reach fine_b within a reference period and three mod_clk periods
    localparam real SLOW_RING = 60e6;

    task automatic slow_transfer_case();
        bit ready;
        bit searching = 1'b0;
        bit started = 1'b0;
        bit down = 1'b0;
        bit loaded = 1'b0;
        bit locked;
        int reads, torn, lost;
        logic [8:0] loaded_word;
        real load_time;
        real delivered = -1.0;
        real slowest;
        string evidence;
        begin_case("fine_word_slowest_mod_clk");
        from_lock(ready);
        if (!ready || div_ratio !== 2'd0 || stored_known[2]) begin
            if (ready)
                fail_check($sformatf("x%0d locked, x8 %s stored, not the chain's x4 with no x8 code", ratio_of(div_ratio),
                                     pick(stored_known[2], "already", "not")));
            end_case();
            return;
        end
        @(posedge ref_clk);
        #3000 ratio = 2'd2;
        for (int k = 0; k < 200 && !searching; k++) begin
            next_edge();
            started |= lock === 1'b0 && band_out() == 16;
            searching = started && band_out() != 16;
        end
        check(searching, "the search of x8 never reached its second trial");
        @(posedge ref_clk);
        #3000 standby = 1'b1;
        for (int k = 0; k < 50 && !down; k++) begin
            next_edge();
            down = ring_enable === 1'b0;
        end
        check(down, "the ring still enabled 1 us into standby");
        ratio = 2'd0;
        slow_ring = 1'b1;
        analog.frequency_forced = SLOW_RING;
        cycles(30);
        reads = transfer_reads[set_index];
        torn = torn_reads[set_index];
        lost = lost_words[set_index];
        slowest = slowest_read[set_index];
        slowest_read[set_index] = 0.0;
        evidence = transfer_evidence[set_index];
        transfer_evidence[set_index] = "";
        @(posedge ref_clk);
        #3000 standby = 1'b0;
        // through the wait for vi and into the relock's pull-in, which holds the code
        for (int k = 0; k < 30; k++) begin
            next_edge();
            if (!loaded && band_out() != 0) begin
                loaded = 1'b1;
                loaded_word = captured_word;
                load_time = edge_time;
                check(band_out() == stored_band[0] && word_distance(captured_word[7:0], stored_word[0]) <= 1,
                      $sformatf("band %0d word %h loaded, band %0d word %h stored at x4", band_out(), captured_word[7:0],
                                stored_band[0], stored_word[0]));
            end
            if (loaded && delivered < 0.0 && {dut.fine_path.enabled, dut.fine_path.fine, dut.fine_path.word} === loaded_word
                    && fine_out() == loaded_word[7:4])
                delivered = $realtime;
        end
        check(loaded, "the codes never loaded after standby");
        check(delivered >= 0.0 && delivered - load_time <= REFERENCE_PERIOD + 3.0 * 8.0 / SLOW_RING * 1e12,
              pick(delivered >= 0.0, $sformatf("the loaded word reached the modulator %.1f ns after it was shown", ns(delivered - load_time)),
                   "the loaded word never reached the modulator within 30 cycles"));
        check(transfer_reads[set_index] - reads >= 3, $sformatf("only %0d modulator reads", transfer_reads[set_index] - reads));
        check(torn_reads[set_index] == torn && lost_words[set_index] == lost,
              $sformatf("%0d torn and %0d lost words at %.2f MHz of mod_clk, first %s", torn_reads[set_index] - torn,
                        lost_words[set_index] - lost, SLOW_RING / 8e6, transfer_evidence[set_index]));
        note($sformatf("%0d modulator reads, longest period %.1f ns, word delivered %.1f ns after it was shown",
                       transfer_reads[set_index] - reads, ns(slowest_read[set_index]), ns(delivered - load_time)));
        if (slowest > slowest_read[set_index])
            slowest_read[set_index] = slowest;
        if (evidence != "")
            transfer_evidence[set_index] = evidence;
        analog.frequency_forced = 0.0;
        wait_lock(COLD_LOCK_CYCLES, locked);
        slow_ring = 1'b0;
        check(locked, "no lock within 8 us after the ring was released");
        end_case();
    endtask

    // the monitors' results for the set
    task automatic monitor_cases();
        for (int r = 0; r < 3; r++) begin
            begin_case($sformatf("fine_word_x%0d", ratio_of(r)));
            check(word_changes[3 * set_index + r] >= 50,
                  $sformatf("only %0d word changes seen at x%0d", word_changes[3 * set_index + r], ratio_of(r)));
            check(worst_word_age[3 * set_index + r] <= FINE_WORD_CYCLES,
                  $sformatf("the modulator more than %0d reference cycles behind the word, %s", FINE_WORD_CYCLES,
                            word_evidence[3 * set_index + r]));
            note($sformatf("%0d word changes, the modulator at most %0d reference cycles behind",
                           word_changes[3 * set_index + r], worst_word_age[3 * set_index + r]));
            end_case();
        end
        begin_case("fine_word_transfer");
        check(transfer_reads[set_index] >= 1000, $sformatf("only %0d modulator reads", transfer_reads[set_index]));
        check(torn_reads[set_index] == 0 && lost_words[set_index] == 0,
              $sformatf("%0d torn and %0d lost words, first %s", torn_reads[set_index], lost_words[set_index], transfer_evidence[set_index]));
        note($sformatf("%0d modulator reads, longest mod_clk period %.1f ns", transfer_reads[set_index], ns(slowest_read[set_index])));
        end_case();
        begin_case("band_count_every_run");
        check(count_windows[set_index] >= 1000, $sformatf("only %0d count windows", count_windows[set_index]));
        check(worst_count_error[set_index] <= 1,
              $sformatf("count error %0d dco cycles, first %s", worst_count_error[set_index], count_evidence[set_index]));
        note($sformatf("%0d windows, worst count error %0d dco cycles", count_windows[set_index], worst_count_error[set_index]));
        end_case();
    endtask

    task automatic run_set();
        bit locked;

        cold_lock_case(2'd0, 10e-9);
        cold_lock_case(2'd0, -10e-9);
        cold_lock_case(2'd1, 10e-9);
        cold_lock_case(2'd1, -10e-9);
        cold_lock_case(2'd2, 10e-9);
        cold_lock_case(2'd2, -10e-9);
        gear_shift_case();
        cal_fail_case("cal_fail_span_0p7", 0.7, 1'b0, 31, 8'h80);
        cal_fail_case("cal_fail_ring_dead", 1.0, 1'b1, 16, 8'h80);

        // ratio changes from one cold start
        begin_case("ratio_start_x8");
        cold_lock(2'd2, 0.0, locked);
        end_case();
        cycles(40);
        first_change_case(2'd1);
        relock_case("ratio_change_6_8", 2'd2, 0.0);
        relock_case("ratio_change_8_6", 2'd1, 0.0);
        relock_case("ratio_change_6_8_again", 2'd2, 0.0);
        // the same changes at six later moments, 117 ns apart (5.85 reference periods), both ways
        for (int k = 1; k <= 6; k++) begin
            relock_case($sformatf("ratio_change_8_6_delayed_%0dns", 117 * k), 2'd1, 0.0, 117000.0 * k);
            relock_case($sformatf("ratio_change_6_8_delayed_%0dns", 117 * k), 2'd2, 0.0, 117000.0 * k);
        end
        relock_case("ratio_change_8_6_stale_low", 2'd1, -6.0);
        relock_case("ratio_change_6_8_stale_low", 2'd2, 0.0);
        relock_case("ratio_change_8_6_stale_high", 2'd1, 6.0);
        invalid_ratio_cases();

        reset_during_search_case();
        reset_during_transfer_case();
        band_count_sweep_case();

        lock_rules(2'd2);
        lock_rules(2'd1);

        for (int r = 2; r >= 1; r--) begin
            start_order_case(r, locked);
            if (locked)
                cycles(40);
            standby_case(r);
        end

        // failures and standby, each chain from its own cold start at x6
        hop_search_case();
        hop_lock_case(1'b0);
        hop_lock_case(1'b1);
        ring_stop_case();
        standby_search_case();
        first_change_case(2'd0);
        // band 0 of the fast set is the slowest ring a search meets
        if (set_name == "ff_n40C_1v89")
            slow_transfer_case();

        monitor_cases();
    endtask

    initial begin
        #1000;
        for (set_index = 0; set_index < SETS; set_index++) begin
            analog.load_set(set_index);
            set_name = analog.set_name;
            for (int r = 0; r < 3; r++) begin
                worst_word_age[3 * set_index + r] = 0;
                word_changes[3 * set_index + r] = 0;
                word_evidence[3 * set_index + r] = "";
            end
            worst_count_error[set_index] = 0;
            count_windows[set_index] = 0;
            count_evidence[set_index] = "";
            run_set();
            case_name = "";
        end
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
