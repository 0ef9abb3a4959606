// Sequencer states, their timing and outputs, and the paths back to band search.
`timescale 1ns/1ps

module sequencer_tb;

    localparam int RESET = 0, BIAS = 1, START = 2, SEARCH = 3, SEED = 4, ACQUIRE = 5, CALIBRATE = 6,
                   TRACK = 7, SPREAD = 8, FAIL = 9;

    logic       clk = 1'b0, rst_n = 1'b0;
    logic       enable = 1'b1, spread_en = 1'b0, direct_en = 1'b1, calibrate_en = 1'b1;
    logic       search_done = 1'b0, search_fail = 1'b0, seed_done = 1'b0, train_done = 1'b0;
    logic       near_rail = 1'b0, fcw_write = 1'b0, band_needed = 1'b0;
    logic [3:0] state;
    logic       bias_fast, dco_en, search, seed, loop_run, train, detect, spread_run, cal_fail;
    int         cycles, bias_cycles, overlap_cycles, acquire_cycles;
    string      path;

    sequencer dut (
        .clk, .rst_n, .enable, .spread_en, .direct_en, .calibrate_en, .search_done, .search_fail,
        .seed_done, .train_done, .near_rail, .fcw_write, .band_needed, .state, .bias_fast, .dco_en,
        .search, .seed, .loop_run, .train, .detect, .spread_run, .cal_fail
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

    task automatic pulse_write(input bit needed);
        @(negedge clk);
        fcw_write = 1'b1;
        band_needed = needed;
        @(negedge clk);
        fcw_write = 1'b0;
        band_needed = 1'b0;
    endtask

    // outputs as one word: bias_fast, dco_en, search, seed, loop_run, train, detect, spread_run, cal_fail
    function automatic logic [8:0] outputs();
        return {bias_fast, dco_en, search, seed, loop_run, train, detect, spread_run, cal_fail};
    endfunction

    initial begin
        bias_cycles = 0;
        overlap_cycles = 0;
        acquire_cycles = 0;
        #25 rst_n = 1'b1;

        // COLD START
        reach(TRACK, 2000);
        report("sequencer_cold_start", state == TRACK && path == " 0 1 2 3 4 5 6 7",
               $sformatf("states%s in %0d cycles", path, cycles));
        report("sequencer_bias_wait", bias_cycles == 100, $sformatf("bias_fast high for %0d cycles", bias_cycles));
        report("sequencer_enable_in_bias_wait", overlap_cycles == 50,
               $sformatf("dco_en high for %0d cycles before bias_fast falls", overlap_cycles));
        report("sequencer_acquisition", acquire_cycles == 100, $sformatf("acquisition for %0d cycles", acquire_cycles));
        report("sequencer_track_outputs", outputs() == 9'b010010100, $sformatf("outputs %b", outputs()));

        spread_en = 1'b1;
        reach(SPREAD, 5);
        report("sequencer_spread", state == SPREAD && outputs() == 9'b010010110, $sformatf("state %0d outputs %b", state, outputs()));
        spread_en = 1'b0;
        reach(TRACK, 5);
        report("sequencer_spread_off", state == TRACK, $sformatf("state %0d", state));

        // FCW WRITES
        pulse_write(1'b0);
        repeat (20) @(negedge clk);
        report("sequencer_write_in_band", state == TRACK, $sformatf("state %0d after a write in fine reach", state));
        pulse_write(1'b1);
        reach(SEARCH, 40);
        report("sequencer_write_new_band", state == SEARCH && path == " 2 3", $sformatf("states%s", path));

        // RAIL RETURN
        reach(TRACK, 2000);
        @(negedge clk) near_rail = 1'b1;
        @(negedge clk) near_rail = 1'b0;
        reach(SEARCH, 40);
        report("sequencer_rail_return", state == SEARCH && path == " 2 3", $sformatf("states%s", path));
        spread_en = 1'b1;
        reach(SPREAD, 2000);
        @(negedge clk) near_rail = 1'b1;
        @(negedge clk) near_rail = 1'b0;
        reach(SEARCH, 40);
        report("sequencer_rail_return_spread", state == SEARCH && path == " 2 3", $sformatf("states%s", path));
        spread_en = 1'b0;

        // SEARCH FAILURE
        search_fail = 1'b1;
        reach(FAIL, 100);
        repeat (200) @(negedge clk);
        report("sequencer_fail_holds", state == FAIL && outputs() == 9'b010000001,
               $sformatf("state %0d outputs %b 200 cycles after the failure", state, outputs()));
        pulse_write(1'b0);
        reach(SEARCH, 40);
        report("sequencer_fail_retry", state == SEARCH, $sformatf("states%s after a new FCW", path));
        search_fail = 1'b0;

        // CALIBRATION OFF
        calibrate_en = 1'b0;
        reach(TRACK, 2000);
        report("sequencer_calibration_off", path == " 3 5 7", $sformatf("states%s", path));
        calibrate_en = 1'b1;
        direct_en = 1'b0;
        pulse_write(1'b1);
        reach(TRACK, 2000);
        report("sequencer_direct_off", path == " 2 3 4 5 7", $sformatf("states%s", path));
        direct_en = 1'b1;

        // DISABLE
        @(negedge clk) enable = 1'b0;
        repeat (50) @(negedge clk);
        report("sequencer_disable", state == RESET && outputs() == 9'b0, $sformatf("state %0d outputs %b", state, outputs()));
        bias_cycles = 0;
        @(negedge clk) enable = 1'b1;
        reach(SEARCH, 200);
        report("sequencer_enable_again", path == " 0 1 2 3" && bias_cycles == 100,
               $sformatf("states%s, bias_fast for %0d cycles", path, bias_cycles));

        $finish;
    end

endmodule
