// Reset test of the loop logic: no output may be unknown once reset has been applied.
`timescale 1ns/1ps

module reset_tb;

    logic               fs = 1'b0, rst_n;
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
    logic               running;
    logic [123:0]       outputs;
    logic [24:0]        code_outputs;
    int                 unknown, samples;
    bit                 inputs_known_in_reset;

    pll_core dut (
        .fs, .rst_n, .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b1), .direct_en(1'b1),
        .band, .therm, .sub, .phase_error, .eps, .period, .integrator, .fine_code, .spread, .running
    );

    assign outputs = {band, therm, sub, phase_error, eps, period, integrator, fine_code, spread, running};
    assign code_outputs = {band, therm, sub};

    always #10 fs = !fs;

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

    task automatic sample(input string label, input bit all_outputs);
        samples++;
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
        repeat (200) @(negedge fs) sample("running", 1'b1);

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
        run_case(1'b1);
        run_case(1'b0);
        $display("%s reset_test (%0d unknown of %0d samples)", unknown == 0 ? "PASS" : "FAIL", unknown, samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
