// Sigma-delta carry and split across the unit hand-over and the top rail.
`timescale 1ns/1ps

module sigma_delta_tb;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic [16:0] code;
    logic [15:0] therm;
    logic [3:0]  sub;
    logic [8:0]  applied;
    int          errors, cycle_errors, mean_errors;
    int          residue;
    int          expected;

    logic [7:0]  residue_out;

    // pll_core adds the residue to the code in the code's own sum
    sigma_delta dut (.clk, .rst_n, .total(30'(code) + 30'(residue_out)), .residue(residue_out), .therm, .sub,
                     .applied);

    always #10 clk = !clk;

    function automatic int ones(input logic [15:0] value);
        ones = 0;
        for (int k = 0; k < 16; k++) ones += value[k];
    endfunction

    // Reference: carry into the whole integer, saturate, then split.
    task automatic check_cycle(input string label);
        int units, sum;
        sum = residue + code[7:0];
        expected = code[16:8] + (sum >> 8);
        if (expected > 256) expected = 256;
        residue = sum & 255;
        @(posedge clk);
        #1;
        units = ones(therm);
        if (16 * units + sub != expected || therm != 16'((32'd1 << units) - 1)) begin
            cycle_errors++;
            if (cycle_errors <= 5)
                $display("MISS %s: code %0.4f gives 16*%0d+%0d, expected %0d", label, code / 256.0, units, sub, expected);
        end
    endtask

    task automatic hold_and_average(input int value);
        int  total;
        real mean;
        code = 17'(value);
        total = 0;
        for (int n = 0; n < 256; n++) begin
            check_cycle("hold");
            total += 16 * ones(therm) + sub;
        end
        mean = total / 256.0;
        if ($abs(mean - value / 256.0) > 1.0 / 256.0 + 1e-9) begin
            mean_errors++;
            $display("MISS sigma_delta_mean: code %0.4f averages %0.5f", value / 256.0, mean);
        end
    endtask

    initial begin
        errors = 0;
        cycle_errors = 0;
        mean_errors = 0;
        residue = 0;
        code = 17'd0;
        #25 rst_n = 1'b1;
        @(negedge clk);

        // ramp through the hand-over at 16 and the rail
        for (int value = 14 * 256 + 3; value <= 18 * 256; value += 5) begin
            @(negedge clk) code = 17'(value);
            check_cycle("ramp_14_18");
        end
        for (int value = 254 * 256 + 3; value <= 256 * 256; value += 5) begin
            @(negedge clk) code = 17'(value);
            check_cycle("ramp_254_256");
        end
        @(negedge clk) code = 17'(256 * 256);
        check_cycle("rail");
        if (therm != 16'hffff || sub != 4'd0) begin
            cycle_errors++;
            $display("MISS sigma_delta_rail: 256 gives therm %h sub %0d", therm, sub);
        end

        // 256-cycle means with nonzero fractions
        hold_and_average(14 * 256 + 90);
        hold_and_average(15 * 256 + 200);
        hold_and_average(15 * 256 + 255);
        hold_and_average(16 * 256 + 1);
        hold_and_average(17 * 256 + 128);
        hold_and_average(254 * 256 + 77);
        hold_and_average(255 * 256 + 200);
        hold_and_average(255 * 256 + 255);
        hold_and_average(256 * 256);

        $display("%s sigma_delta_cycles (%0d wrong cycles)", cycle_errors == 0 ? "PASS" : "FAIL", cycle_errors);
        $display("%s sigma_delta_means (%0d wrong means)", mean_errors == 0 ? "PASS" : "FAIL", mean_errors);
        $finish;
    end

endmodule
