// Sequencer states, their timing and outputs, the paths back to band search, and the output enable.
`timescale 1ns/1ps

module sequencer_tb;

    localparam int RESET = 0, BIAS = 1, START = 2, SEARCH = 3, SEED = 4, ACQUIRE = 5, CALIBRATE = 6,
                   TRACK = 7, SPREAD = 8, FAIL = 9;
    localparam int CHECK_CYCLES = 14;    // write to band check answer, as in pll_top

    logic       clk = 1'b0, rst_n = 1'b1;
    logic       enable = 1'b1, spread_en = 1'b0, direct_en = 1'b1, calibrate_en = 1'b1;
    logic       search_done = 1'b0, search_fail = 1'b0, seed_done = 1'b0, train_done = 1'b0;
    logic       near_rail = 1'b0, fcw_write = 1'b0, check_done = 1'b0, band_needed = 1'b0, fcw_refused = 1'b0;
    logic       lock = 1'b0;
    logic       period_ready = 1'b0;
    int         period_count = 0;
    int         period_wait = 20;        // cycles from the search's answer to a measured period
    int         early_closes = 0;        // loop closed without a measured period
    int         search_hold, seed_hold;  // cycles held after the answer for want of a period
    logic [3:0] state;
    logic       bias_fast, dco_en, search, seed, loop_run, train, detect, spread_run, cal_fail, clk_en;
    int         cycles, bias_cycles, overlap_cycles, acquire_cycles;
    int         armed_cycles = 0;
    int         enable_faults = 0;       // cycles with clk_en high without a lock since the loop closed
    bit         locked_since_close = 1'b0;
    bit         lock_before = 1'b0, enable_before = 1'b0;
    int         lock_rise = 0, enable_rise = 0;    // cycle of the latest rise
    int         edge_count = 0;
    int         wait_changes;            // cycles between a write and its answer with state or outputs moved
    bit         was_enabled;
    string      path;

    sequencer dut (
        .clk, .rst_n, .enable, .spread_en, .direct_en, .calibrate_en, .search_done, .search_fail,
        .seed_done, .train_done, .near_rail, .fcw_write, .check_done, .band_needed, .fcw_refused, .period_ready, .lock, .state,
        .bias_fast,
        .dco_en, .search, .seed, .loop_run, .train, .detect, .spread_run, .cal_fail, .clk_en
    );

    always #10 clk = !clk;

    // The blocks answer their request a few cycles after it, and drop the answer with it.
    always @(posedge clk) begin
        search_done <= search && !search_done ? ($urandom_range(0, 3) == 0) : search && search_done;
        seed_done   <= seed && !seed_done ? ($urandom_range(0, 3) == 0) : seed && seed_done;
        train_done  <= train && !train_done ? ($urandom_range(0, 7) == 0) : train && train_done;
        bias_cycles <= bias_fast ? bias_cycles + 1 : bias_cycles;
        overlap_cycles <= bias_fast && dco_en ? overlap_cycles + 1 : overlap_cycles;
        acquire_cycles <= (state == ACQUIRE) ? acquire_cycles + 1 : acquire_cycles;
    end

    // The period is measured period_wait cycles after the search's bands stand still, and holds until the
    // next search.
    always @(posedge clk) begin
        period_count <= (search && !search_done) ? 0 : period_count + 1;
        period_ready <= !(search && !search_done) && period_count + 1 >= period_wait;
        if (dut.next == ACQUIRE && state != ACQUIRE && !period_ready)
            early_closes++;
        search_hold <= (state == SEARCH && search_done) ? search_hold + 1 : search_hold;
        seed_hold <= (state == SEED && seed_done) ? seed_hold + 1 : seed_hold;
    end

    // The lock detector answers 16 cycles after it is armed, registered like the lock output.
    always @(posedge clk) begin
        armed_cycles <= detect ? armed_cycles + 1 : 0;
        lock <= detect && armed_cycles >= 16;
    end

    // OUTPUT ENABLE WATCH
    function automatic bit loop_state(input int code);
        return code == ACQUIRE || code == CALIBRATE || code == TRACK || code == SPREAD;
    endfunction

    always @(negedge clk) begin
        edge_count++;
        if (clk_en && !(locked_since_close && loop_state(state)))
            enable_faults++;
        if (lock && !lock_before)
            lock_rise = edge_count;
        if (clk_en && !enable_before)
            enable_rise = edge_count;
        lock_before = lock;
        enable_before = clk_en;
        locked_since_close = loop_state(state) && (locked_since_close || lock);
    end

    task automatic report(input string name, input bit ok, input string detail);
        $display("%s %s (%s)", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // waits for a state, recording the states passed on the way
    task automatic reach(input int goal, input int limit);
        int last;
        last = -1;
        path = "";
        cycles = 0;
        while (state != goal && cycles < limit) begin
            if (state != last)
                path = $sformatf("%s %0d", path, state);
            last = state;
            @(negedge clk);
            cycles++;
        end
        path = $sformatf("%s %0d", path, state);
    endtask

    // fcw_refused is a level that holds until the next commit, as in the register block.
    task automatic commit(input bit refused);
        @(negedge clk);
        fcw_write = 1'b1;
        fcw_refused = refused;
        @(negedge clk);
        fcw_write = 1'b0;
    endtask

    task automatic answer(input bit needed);
        @(negedge clk);
        check_done = 1'b1;
        band_needed = needed;
        @(negedge clk);
        check_done = 1'b0;
        band_needed = 1'b0;
    endtask

    // a good word and the band check's answer to it, with the state and outputs watched in between
    task automatic pulse_write(input bit needed);
        logic [3:0] held_state;
        logic [9:0] held_outputs;
        commit(1'b0);
        held_state = state;
        held_outputs = outputs();
        wait_changes = 0;
        repeat (CHECK_CYCLES - 2) begin
            @(negedge clk);
            wait_changes += (state != held_state || outputs() != held_outputs);
        end
        answer(needed);
    endtask

    task automatic wait_lock(input int limit);
        cycles = 0;
        while (!(lock && clk_en) && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // outputs as one word: bias_fast, dco_en, search, seed, loop_run, train, detect, spread_run, cal_fail, clk_en
    function automatic logic [9:0] outputs();
        return {bias_fast, dco_en, search, seed, loop_run, train, detect, spread_run, cal_fail, clk_en};
    endfunction

    initial begin
        bias_cycles = 0;
        overlap_cycles = 0;
        acquire_cycles = 0;
        // The reset falls rather than starting low, because flops on a gated clock see no clock
        // edge in reset and take their reset values only from the edge.
        #1 rst_n = 1'b0;
        #24 rst_n = 1'b1;

        // COLD START
        reach(TRACK, 2000);
        report("sequencer_cold_start", state == TRACK && path == " 0 1 2 3 4 5 6 7",
               $sformatf("states%s in %0d cycles", path, cycles));
        report("sequencer_bias_wait", bias_cycles == 100, $sformatf("bias_fast high for %0d cycles", bias_cycles));
        report("sequencer_enable_in_bias_wait", overlap_cycles == 50,
               $sformatf("dco_en high for %0d cycles before bias_fast falls", overlap_cycles));
        report("sequencer_acquisition", acquire_cycles == 100, $sformatf("acquisition for %0d cycles", acquire_cycles));
        report("sequencer_track_outputs", outputs() == 10'b0100101000, $sformatf("outputs %b", outputs()));
        wait_lock(40);
        report("sequencer_clk_en_first_lock", clk_en && enable_rise == lock_rise + 1 && enable_faults == 0,
               $sformatf("clk_en rose %0d cycles after lock, %0d cycles high before a lock or outside the loop",
                         enable_rise - lock_rise, enable_faults));

        spread_en = 1'b1;
        reach(SPREAD, 5);
        report("sequencer_spread", state == SPREAD && outputs() == 10'b0100101101, $sformatf("state %0d outputs %b", state, outputs()));
        spread_en = 1'b0;
        reach(TRACK, 5);
        report("sequencer_spread_off", state == TRACK && clk_en, $sformatf("state %0d clk_en %b", state, clk_en));

        // FCW WRITES
        pulse_write(1'b0);
        repeat (20) @(negedge clk);
        report("sequencer_write_in_band", state == TRACK && clk_en, $sformatf("state %0d clk_en %b after a write in fine reach", state, clk_en));
        answer(1'b1);
        repeat (20) @(negedge clk);
        report("sequencer_answer_without_write", state == TRACK && clk_en,
               $sformatf("state %0d clk_en %b after a band check answer with no write waiting", state, clk_en));
        was_enabled = clk_en;
        pulse_write(1'b1);
        report("sequencer_holds_for_check", was_enabled && wait_changes == 0,
               $sformatf("%0d of %0d cycles with the state or outputs moved before the answer", wait_changes,
                         CHECK_CYCLES - 2));
        report("sequencer_clk_en_leaves_loop", was_enabled && state == START && !clk_en,
               $sformatf("clk_en %b, then state %0d clk_en %b one cycle after the answer to a write out of fine reach",
                         was_enabled, state, clk_en));
        reach(SEARCH, 40);
        report("sequencer_write_new_band", state == SEARCH && path == " 2 3", $sformatf("states%s", path));
        reach(TRACK, 2000);
        wait_lock(40);
        report("sequencer_clk_en_relock", clk_en && enable_rise == lock_rise + 1 && enable_faults == 0,
               $sformatf("clk_en rose %0d cycles after lock, %0d cycles high before a lock or outside the loop",
                         enable_rise - lock_rise, enable_faults));

        // RAIL RETURN
        @(negedge clk) near_rail = 1'b1;
        @(negedge clk) near_rail = 1'b0;
        reach(SEARCH, 40);
        report("sequencer_rail_return", state == SEARCH && path == " 2 3", $sformatf("states%s", path));
        spread_en = 1'b1;
        reach(SPREAD, 2000);
        wait_lock(40);
        @(negedge clk) near_rail = 1'b1;
        @(negedge clk) near_rail = 1'b0;
        reach(SEARCH, 40);
        report("sequencer_rail_return_spread", state == SEARCH && path == " 2 3" && enable_faults == 0,
               $sformatf("states%s, %0d cycles with clk_en high before a lock or outside the loop", path, enable_faults));
        spread_en = 1'b0;

        // SEARCH FAILURE
        search_fail = 1'b1;
        reach(FAIL, 100);
        was_enabled = dco_en;
        @(negedge clk);
        report("sequencer_fail_dco_off", was_enabled && state == FAIL && !dco_en && cal_fail,
               $sformatf("dco_en %b on entering, then state %0d dco_en %b cal_fail %b one cycle later",
                         was_enabled, state, dco_en, cal_fail));
        repeat (200) @(negedge clk);
        report("sequencer_fail_holds", state == FAIL && outputs() == 10'b0000000010,
               $sformatf("state %0d outputs %b 200 cycles after the failure", state, outputs()));
        bias_cycles = 0;
        overlap_cycles = 0;
        pulse_write(1'b0);
        reach(SEARCH, 200);
        report("sequencer_fail_retry", state == SEARCH && path == " 1 2 3" && bias_cycles == 100 && overlap_cycles == 50,
               $sformatf("states%s after a new FCW, bias_fast for %0d cycles, dco_en for %0d of them",
                         path, bias_cycles, overlap_cycles));
        search_fail = 1'b0;

        // CALIBRATION OFF
        calibrate_en = 1'b0;
        search_hold = 0;
        reach(TRACK, 2000);
        report("sequencer_calibration_off", path == " 3 5 7", $sformatf("states%s", path));
        report("sequencer_search_waits_for_period", search_hold >= period_wait - 2,
               $sformatf("the search held its answer %0d cycles for a period measured %0d cycles after it",
                         search_hold, period_wait));

        // A SEED SHORTER THAN THE PERIOD MEASUREMENT
        calibrate_en = 1'b1;
        period_wait = 60;
        seed_hold = 0;
        @(negedge clk) near_rail = 1'b1;
        @(negedge clk) near_rail = 1'b0;
        reach(TRACK, 2000);
        report("sequencer_seed_waits_for_period", path == " 2 3 4 5 6 7" && seed_hold > 0,
               $sformatf("states%s, the seed held its answer %0d cycles", path, seed_hold));
        period_wait = 20;
        calibrate_en = 1'b0;
        calibrate_en = 1'b1;
        direct_en = 1'b0;
        pulse_write(1'b1);
        reach(TRACK, 2000);
        report("sequencer_direct_off", path == " 2 3 4 5 7", $sformatf("states%s", path));
        direct_en = 1'b1;

        // REFUSED WORDS
        wait_lock(40);
        was_enabled = clk_en;
        commit(1'b1);
        report("sequencer_refused_in_loop", was_enabled && state == FAIL && !clk_en && dco_en,
               $sformatf("clk_en %b, then state %0d clk_en %b dco_en %b one cycle after a refused word in tracking",
                         was_enabled, state, clk_en, dco_en));
        @(negedge clk);
        report("sequencer_refused_in_loop_dco_off", state == FAIL && outputs() == 10'b0000000010,
               $sformatf("state %0d outputs %b two cycles after a refused word in tracking", state, outputs()));
        commit(1'b1);
        repeat (20) @(negedge clk);
        report("sequencer_refused_twice", state == FAIL && outputs() == 10'b0000000010,
               $sformatf("state %0d outputs %b after a second refused word", state, outputs()));
        pulse_write(1'b0);
        repeat (60) @(negedge clk);
        commit(1'b1);
        @(negedge clk);
        report("sequencer_refused_in_bias_wait", state == FAIL && !dco_en && !bias_fast && cal_fail,
               $sformatf("state %0d dco_en %b bias_fast %b cal_fail %b", state, dco_en, bias_fast, cal_fail));
        pulse_write(1'b0);
        reach(SEARCH, 200);
        commit(1'b1);
        @(negedge clk);
        report("sequencer_refused_in_search", state == FAIL && !dco_en && cal_fail,
               $sformatf("state %0d dco_en %b cal_fail %b one cycle after a refused word in the search", state, dco_en, cal_fail));
        pulse_write(1'b0);
        reach(TRACK, 2000);
        report("sequencer_refused_retry", path == " 1 2 3 4 5 6 7" && !cal_fail,
               $sformatf("states%s after a good word", path));

        // DISABLE
        wait_lock(40);
        was_enabled = clk_en;
        @(negedge clk) enable = 1'b0;
        @(negedge clk);
        report("sequencer_clk_en_disable", was_enabled && state == RESET && !clk_en && dco_en,
               $sformatf("clk_en %b, then state %0d clk_en %b dco_en %b one cycle after enable falls",
                         was_enabled, state, clk_en, dco_en));
        @(negedge clk);
        report("sequencer_disable_dco_off", state == RESET && !dco_en,
               $sformatf("state %0d dco_en %b two cycles after enable falls", state, dco_en));
        repeat (48) @(negedge clk);
        report("sequencer_disable", state == RESET && outputs() == 10'b0, $sformatf("state %0d outputs %b", state, outputs()));
        bias_cycles = 0;
        @(negedge clk) enable = 1'b1;
        reach(SEARCH, 200);
        report("sequencer_enable_again", path == " 0 1 2 3" && bias_cycles == 100,
               $sformatf("states%s, bias_fast for %0d cycles", path, bias_cycles));
        report("sequencer_clk_en_only_after_lock", enable_faults == 0,
               $sformatf("%0d cycles with clk_en high before a lock or outside the loop over the whole run", enable_faults));
        report("sequencer_closes_on_a_period", early_closes == 0,
               $sformatf("%0d closes of the loop without a measured period over the whole run", early_closes));

        $finish;
    end

endmodule
