// Reset test of the loop logic and its top: no output may be unknown once reset has been applied.
`timescale 1ns/1ps

module reset_tb;

    logic               fref = 1'b0, fs, rst_n;
    logic [47:0]        q;
    logic [4:0]         count;
    logic [4:0]         band;
    logic [15:0]        therm;
    logic [3:0]         sub;
    logic signed [14:0] phase_error;
    logic [9:0]         eps;
    logic [11:0]        period;
    logic signed [23:0] integrator;
    logic [16:0]        fine_code;
    logic [15:0]        spread;
    logic               running, period_ready;
    logic [15:0]        reciprocal;
    logic               tracking;
    logic [15:0]        spread_knot;
    logic [3:0]         dither, top_dither;
    logic [3:0]         reg_addr = '0;
    logic [15:0]        reg_rdata;
    logic               bias_fast, dco_en, lock, cal_fail, clk_en;
    logic [4:0]         top_band, top_count;
    real                top_phase;
    logic [15:0]        top_therm;
    logic [3:0]         top_sub;
    logic [157:0]       core_outputs;
    logic [207:0]       outputs;
    logic [49:0]        top_outputs;
    logic [74:0]        code_outputs;
    int                 unknown, samples;
    int                 enabled_in_reset, reset_samples;
    bit                 inputs_known_in_reset;

    pll_core dut (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13000),
        .preset_period(12'd1600), .preset_reciprocal(16'd10486), .spread_en(1'b1), .direct_en(1'b1),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band, .therm, .sub, .phase_error, .eps, .period, .integrator, .fine_code, .spread, .reciprocal,
        .spread_knot, .dither, .period_ready, .running, .tracking
    );

    pll_top top (
        .fref, .fs, .rst_n, .reg_addr, .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata, .q, .count(top_count),
        .bias_fast, .dco_en, .band(top_band), .therm(top_therm), .sub(top_sub), .dither(top_dither), .lock,
        .cal_fail, .clk_en
    );

    assign core_outputs = {band, therm, sub, phase_error, eps, period, integrator, fine_code, spread, reciprocal,
                           running, tracking, spread_knot, dither, period_ready};
    assign top_outputs  = {reg_rdata, bias_fast, dco_en, top_band, top_therm, top_sub, top_dither, lock, cal_fail,
                           clk_en};
    assign outputs      = {core_outputs, top_outputs};
    assign code_outputs = {band, therm, sub, top_outputs};

    // fs is fref through the window delay
    always #10 fref = !fref;
    assign #3 fs = fref;

    // every register is read in turn
    always @(negedge fref)
        reg_addr <= reg_addr + 4'd1;

    // DCO at 1 GHz seen by the TDC and the counter, mid-period at each sample
    always @(posedge fs) begin
        if (!rst_n && !inputs_known_in_reset) begin
            q <= 'x;
            count <= 'x;
        end else begin
            for (int i = 0; i < 48; i++)
                q[i] <= ((i + 13) % 25) < 12;
            count <= (count === 5'bx) ? 5'd0 : count + 5'd20;
        end
    end

    // The top's counter sees a DCO that follows its band and code, so that its sequence runs
    // through the search, the calibration and the loop.
    always @(posedge fs) begin
        if (!rst_n && !inputs_known_in_reset) begin
            top_count <= 'x;
        end else if ($isunknown({top_band, top_therm, top_sub})) begin
            top_count <= 5'd0;
        end else begin
            top_phase = top_phase + 19.6 + 0.025 * top_band - 0.0002 * ($countones(top_therm) * 16 + top_sub - 128);
            top_count <= 5'($rtoi($floor(top_phase)) % 32);
        end
    end

    task automatic sample(input string label, input bit all_outputs);
        samples++;
        if (rst_n !== 1'b1) begin
            reset_samples++;
            enabled_in_reset += clk_en !== 1'b0;
        end
        if (all_outputs ? $isunknown(outputs) : $isunknown(code_outputs)) begin
            unknown++;
            if (unknown <= 5)
                $display("MISS reset_%s: unknown output at %0t ns (%b)", label, $time, outputs);
        end
    endtask

    task automatic run_case(input bit known);
        inputs_known_in_reset = known;
        rst_n = 1'bx;
        q = known ? '0 : 'x;
        count = known ? '0 : 'x;
        #3 rst_n = 1'b0;
        #1 sample("async", known);
        repeat (5) @(negedge fs) sample("held", known);
        rst_n = 1'b1;
        @(negedge fs) sample("released", known);
        repeat (2500) @(negedge fs) sample("running", 1'b1);
        $display("reset_tb: top reached state %0d, band %0d", top.state, top_band);

        // second reset in the middle of operation
        #3 rst_n = 1'b0;
        #1 sample("async_again", known);
        repeat (3) @(negedge fs) sample("held_again", known);
        rst_n = 1'b1;
        repeat (100) @(negedge fs) sample("running_again", 1'b1);
    endtask

    initial begin
        unknown = 0;
        samples = 0;
        enabled_in_reset = 0;
        reset_samples = 0;
        top_phase = 0.0;
        run_case(1'b1);
        run_case(1'b0);
        $display("%s reset_test (%0d unknown of %0d samples)", unknown == 0 ? "PASS" : "FAIL", unknown, samples);
        $display("%s reset_clk_en_low (clk_en not low in %0d of %0d samples in reset)",
                 enabled_in_reset == 0 ? "PASS" : "FAIL", enabled_in_reset, reset_samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
