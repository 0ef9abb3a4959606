// Sampling dither: the LFSR's code sequence, and its subtraction in the loop core's second stage and detector.
`timescale 1ns/1ps

module dither_tb;

    localparam real PERIOD_STAGES = 16.5;             // DCO period in TDC stages
    localparam logic [15:0] RECIPROCAL = 16'd15888;   // 2^18 / 16.5

    logic               clk = 1'b0, rst_n = 1'b0, core_rst_n = 1'b0;
    logic [20:0]        fcw = 21'(20 * 65536 + 16384);   // 20.25
    logic [3:0]         code, current, lines;
    logic [4:0]         count;
    logic [47:0]        q = 48'h0000_0000_ffff;
    logic [9:0]         eps_now = '0, eps_stage1 = '0, eps_stage2 = '0;
    logic signed [14:0] error;

    logic [15:0]        model_lfsr;
    logic [3:0]         model_code, model_previous;
    int                 sequence_misses, subtraction_misses, large_codes, seen;
    int                 histogram [0:15];
    real                phase, expected, sampled, worst, code_sum;

    dither dut_dither (.clk, .rst_n, .code, .current);

    pll_core dut_core (
        .fs(clk), .rst_n(core_rst_n), .measure_rst_n(core_rst_n), .q, .count, .fcw, .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1056),
        .preset_reciprocal(RECIPROCAL), .spread_en(1'b0), .direct_en(1'b0),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band(), .therm(), .sub(), .phase_error(error), .eps(), .period(), .integrator(), .fine_code(),
        .spread(), .reciprocal(), .spread_knot(), .dither(lines), .running(), .tracking()
    );

    // The TDC's own fraction is exact here. The chain holds one rising edge and no half period, so
    // the period stays at its preset, and the fraction register of the core takes the exact sampled
    // fraction two edges after its samples, as its own stages would.
    initial force dut_core.fraction.eps = eps_stage2;

    always @(posedge clk) begin
        eps_stage1 <= eps_now;
        eps_stage2 <= eps_stage1;
    end

    always #10 clk = !clk;

    always @(posedge clk)
        if (rst_n) begin
            model_lfsr     = advance(model_lfsr);
            model_previous = model_code;
            model_code     = model_lfsr[3:0];
        end

    // INDEPENDENT LFSR
    // The same polynomial written as a one-bit step, taken four times a cycle.
    function automatic logic [15:0] advance(input logic [15:0] value);
        for (int k = 0; k < 4; k++)
            value = {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
        return value;
    endfunction

    // The TDC sees the DCO at the dithered instant, the lines' value over the cycle before the edge
    // times 1/16 of a stage late. The samples of an edge appear just after it.
    always @(posedge clk) begin
        sampled = phase + lines / 16.0 / PERIOD_STAGES;
        #2;
        count = 5'($rtoi($floor(sampled)) & 31);
        eps_now = 10'($rtoi((sampled - $floor(sampled)) * 1024.0));
        phase += 20.2503;
    end

    function automatic real as_ui(input logic signed [14:0] value);
        return value / 1024.0;
    endfunction

    initial begin
        sequence_misses = 0;
        subtraction_misses = 0;
        large_codes = 0;
        seen = 0;
        worst = 0.0;
        code_sum = 0.0;
        foreach (histogram[k]) histogram[k] = 0;
        model_lfsr = 16'hACE1;
        model_code = '0;
        model_previous = '0;
        phase = 7.3;

        // reset holds both codes at zero
        #25;
        if (code !== 4'd0 || current !== 4'd0) begin
            sequence_misses++;
            $display("MISS dither_reset: code %0d, current %0d", code, current);
        end
        rst_n = 1'b1;

        // SEQUENCE
        for (int n = 1; n <= 1024; n++) begin
            @(negedge clk);
            if (code !== model_code || current !== model_previous) begin
                sequence_misses++;
                if (sequence_misses <= 5)
                    $display("MISS dither_sequence: cycle %0d code %0d current %0d, expected %0d and %0d",
                             n, code, current, model_code, model_previous);
            end
            histogram[current]++;
            code_sum += current;
        end

        core_rst_n = 1'b1;

        // SUBTRACTION
        // The DCO runs 0.0003 UI per cycle fast, so the fraction sweeps slowly while the dither changes
        // every cycle. The error of each edge must follow the nominal phase within the quantisation of eps
        // and of the dither's own term; a missing, doubled or reversed subtraction, or the dither of a
        // neighbouring edge, is off by up to 0.06 or 0.11 UI. The first loop edge is undithered and sets
        // the expected error.
        wait (dut_core.s3_start);
        @(negedge clk);
        expected = as_ui(error);
        for (int n = 1; n <= 1024; n++) begin
            @(negedge clk);
            expected -= 0.0003;
            if ($abs(as_ui(error) - expected) > worst)
                worst = $abs(as_ui(error) - expected);
            if ($abs(as_ui(error) - expected) > 2.5 / 1024.0) begin
                subtraction_misses++;
                if (subtraction_misses <= 5)
                    $display("MISS dither_subtraction: edge %0d dither %0d error %0.4f, expected %0.4f",
                             n, dut_core.s1_dither, as_ui(error), expected);
            end
            if (dut_core.s1_dither > 15'd5)   // twice the tolerance
                large_codes++;
        end

        foreach (histogram[k])
            seen += histogram[k] > 0;

        $display("%s dither_sequence (%0d misses over 1024 cycles, %0d of 16 codes seen, mean %0.2f)",
                 (sequence_misses == 0 && seen == 16 && code_sum / 1024.0 > 7.0 && code_sum / 1024.0 < 8.0)
                 ? "PASS" : "FAIL", sequence_misses, seen, code_sum / 1024.0);
        $display("%s dither_subtraction (%0d misses over 1024 loop edges, worst %0.5f UI)",
                 subtraction_misses == 0 ? "PASS" : "FAIL", subtraction_misses, worst);
        // the check sees a missing subtraction only where the code's own term is well over its tolerance
        $display("%s dither_check_reach (%0d cycles whose dither is over twice the tolerance)",
                 large_codes > 400 ? "PASS" : "FAIL", large_codes);
        $finish;
    end

endmodule
