// Loop filter gains, gear change without a step, quantisation left at the gear change, and saturation.
`timescale 1ns/1ps

module loop_filter_tb;

    logic               clk = 1'b0, rst_n = 1'b0;
    logic               start = 1'b0, running = 1'b0;
    logic signed [14:0] error;
    logic signed [23:0] correction, integrator;
    logic               tracking, tracking_next, handover_now;
    logic signed [23:0] wide_correction;
    logic               wide_tracking;
    int                 misses;
    real                value_before, value_after, previous;

    loop_filter dut (
        .clk, .rst_n, .start, .running, .error, .preset_integrator(24'sd0),
        .alpha_acquire_mantissa(4'd1), .alpha_acquire_shift(4'd1),
        .rho_acquire_mantissa(4'd1), .rho_acquire_shift(4'd5),
        .alpha_track_mantissa(4'd5), .alpha_track_shift(4'd5),
        .rho_track_mantissa(4'd1), .rho_track_shift(4'd8),
        .correction, .integrator, .tracking, .tracking_next, .handover_now
    );

    // the reset tracking gains, alpha 15/128 and rho 13/8192, whose mantissas need the fourth bit
    loop_filter #(.ACQUIRE_CYCLES(0)) wide (
        .clk, .rst_n, .start, .running, .error, .preset_integrator(24'sd0),
        .alpha_acquire_mantissa(4'd1), .alpha_acquire_shift(4'd1),
        .rho_acquire_mantissa(4'd1), .rho_acquire_shift(4'd5),
        .alpha_track_mantissa(4'd15), .alpha_track_shift(4'd7),
        .rho_track_mantissa(4'd13), .rho_track_shift(4'd13),
        .correction(wide_correction), .integrator(), .tracking(wide_tracking), .tracking_next(), .handover_now()
    );

    always #10 clk = !clk;

    function automatic real ui(input logic signed [23:0] value);
        return value / 262144.0;
    endfunction

    task automatic expect_real(input string label, input real got, input real want, input real tolerance);
        if ($abs(got - want) > tolerance) begin
            misses++;
            $display("MISS %s: %0.6f, expected %0.6f", label, got, want);
        end
    endtask

    initial begin
        misses = 0;
        error = 15'sd256;                       // 0.25 UI
        #25 rst_n = 1'b1;

        // acquisition gear, first cycle
        @(negedge clk) start = 1'b1;
        #1 expect_real("filter_acquire_first", ui(correction), 0.25 / 2 + 0.25 / 32, 1e-6);
        expect_real("filter_wide_mantissas", ui(wide_correction), 0.25 * 15.0 / 128 + 0.25 * 13.0 / 8192, 1e-6);
        expect_real("filter_wide_tracking", wide_tracking, 1.0, 0.0);
        @(negedge clk) begin start = 1'b0; running = 1'b1; end
        #1 expect_real("filter_acquire_second", ui(correction), 0.25 / 2 + 2 * 0.25 / 32, 1e-6);

        // gear change with a constant error, the output steps by the integrator increment only
        while (!tracking) begin
            @(negedge clk);
            #1 value_before = ui(correction);
            if (!tracking && dut.cycles == 6'd31) begin
                expect_real("filter_tracking_next", tracking_next, 1.0, 0.0);
                expect_real("filter_handover_now", handover_now, 1.0, 0.0);
                @(negedge clk);
                #1 value_after = ui(correction);
                expect_real("filter_gear_step", value_after - value_before, 0.25 / 256, 1e-6);
                expect_real("filter_tracking_value", value_after, 32 * 0.25 / 32 + (0.5 - 5.0 / 32) * 0.25 + 0.25 / 256 + 5.0 / 32 * 0.25, 1e-6);
            end
        end

        // tracking gear sign and size with a negative error
        error = -15'sd512;                      // -0.5 UI
        @(negedge clk);
        previous = ui(integrator);
        #1 expect_real("filter_tracking_negative", ui(correction), previous - 0.5 * 5.0 / 32 - 0.5 / 256, 1e-6);

        // integrator saturates at the top and bottom and never wraps
        error = 15'sd16383;
        repeat (30000) begin
            @(negedge clk);
            previous = ui(integrator);
            @(posedge clk);
            #1 if (ui(integrator) < previous) begin
                misses++;
                $display("MISS filter_saturate_high: integrator fell from %0.4f to %0.4f", previous, ui(integrator));
                break;
            end
        end
        expect_real("filter_saturate_high_value", ui(integrator), 2097151 / 262144.0, 1e-6);
        error = -15'sd16384;
        repeat (30000) @(posedge clk);
        #1 expect_real("filter_saturate_low_value", ui(integrator), -2097151 / 262144.0, 1e-6);

        // gear change with one TDC step of error, which stays out of the integrator
        rst_n = 1'b0;
        start = 1'b0;
        running = 1'b0;
        error = 15'sd62;                        // 0.06 UI
        #25 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) begin start = 1'b0; running = 1'b1; end
        while (dut.cycles != 6'd31) begin
            #1 expect_real("filter_tracking_next_early", tracking_next, 0.0, 0.0);
            @(negedge clk);
        end
        #1 value_before = ui(correction);
        expect_real("filter_settled_no_handover", handover_now, 0.0, 0.0);
        previous = ui(integrator);
        @(negedge clk);
        #1 value_after = ui(correction);
        expect_real("filter_gear_quantisation_integrator", ui(integrator) - previous, 62.0 / 1024 / 32, 1e-6);
        expect_real("filter_gear_quantisation_step", value_after - value_before,
                    62.0 / 1024 * (5.0 / 32 - 0.5 + 1.0 / 256), 1e-6);

        $display("%s loop_filter (%0d misses)", misses == 0 ? "PASS" : "FAIL", misses);
        $finish;
    end

endmodule
