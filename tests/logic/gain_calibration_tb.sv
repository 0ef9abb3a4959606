// Gain seed by counting, LMS sign, bounds and freeze of the gain calibration.
`timescale 1ns/1ps

module gain_calibration_tb;

    logic               clk = 1'b0, rst_n = 1'b0;
    logic               seed = 1'b0, train = 1'b0, background = 1'b0;
    logic               spread_en = 1'b0, direct_en = 1'b1;
    logic [4:0]         count = '0;
    logic signed [14:0] phase_error = '0;
    logic [15:0]        spread = '0;
    logic [16:0]        fine_code = 17'd128 << 8;
    logic [8:0]         code;
    logic               seed_done, train_done;
    logic [15:0]        gain, seed_gain;
    logic signed [15:0] training;

    real                slope, phase = 0.0;
    int                 error_sign;        // +1: the gain is too low, -1: too high, 0: no error
    logic [15:0]        previous_gain;
    int                 profile_step;
    bit                 falling;

    gain_calibration dut (
        .clk, .rst_n, .seed, .train, .background, .spread_en, .direct_en, .count, .phase_error, .spread,
        .fine_code, .code, .seed_done, .train_done, .gain, .seed_gain, .training
    );

    always #10 clk = !clk;

    // DCO at 20 UI per cycle at code 128, losing slope UI per cycle for each LSB of code
    always @(posedge clk) begin
        phase <= phase + 20.0 - slope * (real'(code) - 128.0);
        count <= 5'($rtoi($floor(phase + 20.0 - slope * (real'(code) - 128.0))) % 32);
    end

    // A gain that is too low leaves the error negative after a downward step and positive after
    // an upward one. Above mid-scale the training step goes up. A triangle profile stands in for
    // the spread.
    always @(posedge clk) begin
        if (background) begin
            if (!falling && profile_step == 255)
                falling <= 1'b1;
            else if (falling && profile_step == 1)
                falling <= 1'b0;
            profile_step <= falling ? profile_step - 1 : profile_step + 1;
        end
        spread <= 16'(profile_step * 25);
    end

    always_comb begin
        if (train)
            phase_error = 15'(error_sign * (((training != 0) != (fine_code > (17'd128 << 8))) ? -40 : 40));
        else
            phase_error = 15'(error_sign * (falling ? 40 : -40));
    end

    task automatic report(input string name, input bit ok, input string detail);
        $display("%s %s (%s)", ok ? "PASS" : "FAIL", name, detail);
    endtask

    task automatic run_seed(input real lsb_slope);
        slope = lsb_slope;
        @(negedge clk) seed = 1'b1;
        fork
            wait (seed_done);
            repeat (400) @(posedge clk);
        join_any
        disable fork;
        @(negedge clk) seed = 1'b0;
        @(negedge clk);
    endtask

    initial begin
        error_sign = 0;
        profile_step = 0;
        falling = 1'b0;
        #25 rst_n = 1'b1;
        @(negedge clk);
        report("gain_reset", gain == 16'd13312 && seed_gain == 16'd13312, $sformatf("gain %0d", gain));

        // SEED
        // 1/256 UI per cycle per LSB: 32 UI lost over 64 cycles and 128 LSB, so exactly 256 LSB per UI per cycle
        run_seed(1.0 / 256.0);
        report("gain_seed_exact", gain == 16'd16384 && seed_gain == 16'd16384,
               $sformatf("gain %0d, expected 16384", gain));
        // 1/208: 39.4 UI lost, and each of the two windows is counted to within one UI, so the
        // gain lies between 524288 / 41 and 524288 / 38
        run_seed(1.0 / 208.0);
        report("gain_seed_count", gain >= 16'd12787 && gain <= 16'd13797 && seed_gain == gain,
               $sformatf("gain %0d, expected 13312 within the count resolution", gain));
        // a DCO that does not move leaves the gain as it was
        previous_gain = gain;
        run_seed(0.0);
        report("gain_seed_no_slope", gain == previous_gain, $sformatf("gain %0d, before %0d", gain, previous_gain));

        // LMS SIGN
        run_seed(1.0 / 256.0);
        error_sign = 1;
        @(negedge clk) train = 1'b1;
        repeat (64) @(negedge clk);
        report("gain_lms_raises", gain == 16'd16384 + 16'd512, $sformatf("gain %0d after one period, expected 16896", gain));
        for (int run = 0; run < 3; run++) begin
            wait (train_done);
            @(negedge clk) train = 1'b0;
            @(negedge clk) train = 1'b1;
        end
        @(negedge clk) train = 1'b0;
        report("gain_lms_upper_bound", gain == 16'd20480 && training == 16'd0,
               $sformatf("gain %0d after three trainings, bound 20480, training %0d", gain, training));

        run_seed(1.0 / 256.0);
        error_sign = -1;
        @(negedge clk) train = 1'b1;
        repeat (64) @(negedge clk);
        report("gain_lms_lowers", gain == 16'd16384 - 16'd512, $sformatf("gain %0d after one period, expected 15872", gain));
        @(negedge clk) train = 1'b0;

        // upward training step above mid-scale
        run_seed(1.0 / 256.0);
        fine_code = 17'd200 << 8;
        error_sign = 1;
        @(negedge clk) train = 1'b1;
        repeat (48) @(negedge clk);
        report("gain_lms_step_up", training == -16'sd16384, $sformatf("training %0d at code 200", training));
        repeat (16) @(negedge clk);
        report("gain_lms_raises_step_up", gain == 16'd16384 + 16'd512, $sformatf("gain %0d after one period, expected 16896", gain));
        @(negedge clk) train = 1'b0;
        fine_code = 17'd128 << 8;

        run_seed(1.0 / 256.0);
        error_sign = -1;
        @(negedge clk) train = 1'b1;
        for (int run = 0; run < 3; run++) begin
            wait (train_done);
            @(negedge clk) train = 1'b0;
            @(negedge clk) train = 1'b1;
        end
        @(negedge clk) train = 1'b0;
        report("gain_lms_lower_bound", gain == 16'd12288, $sformatf("gain %0d after three trainings, bound 12288", gain));

        // FREEZE
        run_seed(1.0 / 256.0);
        error_sign = 1;
        direct_en = 1'b0;
        @(negedge clk) train = 1'b1;
        repeat (200) @(negedge clk);
        report("gain_freeze_training_direct_off", gain == 16'd16384 && training == 16'd0,
               $sformatf("gain %0d, training %0d", gain, training));
        @(negedge clk) train = 1'b0;
        direct_en = 1'b1;

        background = 1'b1;
        spread_en = 1'b0;
        repeat (2048) @(negedge clk);
        report("gain_freeze_spread_off", gain == 16'd16384, $sformatf("gain %0d", gain));
        spread_en = 1'b1;
        direct_en = 1'b0;
        repeat (2048) @(negedge clk);
        report("gain_freeze_background_direct_off", gain == 16'd16384, $sformatf("gain %0d", gain));

        // BACKGROUND
        direct_en = 1'b1;
        repeat (2048) @(negedge clk);
        report("gain_background_raises", gain > 16'd16384 && gain <= 16'd16384 + 4 * 16'd17,
               $sformatf("gain %0d after 4 profile periods, steps of 1/1024", gain));
        error_sign = -1;
        previous_gain = gain;
        repeat (4096) @(negedge clk);
        report("gain_background_lowers", gain < previous_gain, $sformatf("gain %0d, before %0d", gain, previous_gain));
        background = 1'b0;
        previous_gain = gain;
        repeat (1024) @(negedge clk);
        report("gain_freeze_background_off", gain == previous_gain, $sformatf("gain %0d, before %0d", gain, previous_gain));

        $finish;
    end

endmodule
