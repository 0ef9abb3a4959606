// Registers on the loop path and on the two spread paths of the loop logic.
`timescale 1ns/1ps

module latency_tb #(
    parameter int SPREAD_DELAY = 1
);

    logic               fs = 1'b0, rst_n = 1'b0;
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
    int                 misses, rise_at, first_direct, first_reference, edge_count;
    logic [16:0]        code_before, code_expected;
    logic signed [14:0] error_before;
    logic [20:0]        reference_before;
    logic [15:0]        direct_before;
    logic [20:0]        increment;
    logic               running_before;

    pll_core #(.SPREAD_REFERENCE_DELAY(SPREAD_DELAY)) dut (
        .fs, .rst_n, .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b1), .direct_en(1'b1),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'h8155),
        .band, .therm, .sub, .phase_error, .eps, .period, .integrator, .fine_code, .spread, .running,
        .spread_knot(), .dither()
    );

    always #10 fs = !fs;

    function automatic logic [47:0] pattern(input int rise_position);
        for (int i = 0; i < 48; i++)
            pattern[i] = ((i - rise_position - 1 + 250) % 25) >= 13;
    endfunction

    // DCO at exactly 20 UI per cycle, counter and TDC consistent
    always @(posedge fs) begin
        #2;
        count <= count + 5'd20;
        q <= pattern(rise_at);
    end

    initial begin
        misses = 0;
        first_direct = -1;
        first_reference = -1;
        edge_count = 0;
        rise_at = 11;
        count = 5'd0;
        q = pattern(rise_at);
        #25 rst_n = 1'b1;

        // spread: the direct point enters the code at the edge that uses it, the reference one edge later
        while (edge_count < 100) begin
            @(negedge fs);
            reference_before = dut.reference;
            direct_before = dut.spread_direct;
            running_before = dut.running;
            code_expected = dut.code_next;
            @(posedge fs);
            #1;
            edge_count++;
            increment = dut.reference - reference_before;
            if (first_direct < 0 && direct_before != 0)
                first_direct = edge_count;
            if (first_reference < 0 && running_before && increment != 21'd1310720)
                first_reference = edge_count;
            if (fine_code != code_expected) begin
                misses++;
                $display("MISS latency_direct: code register does not hold its input");
            end
        end
        if (first_direct < 0 || first_reference - first_direct != 1) begin
            misses++;
            $display("MISS latency_spread: direct at edge %0d, reference at edge %0d", first_direct, first_reference);
        end

        // a phase step on the samples: the error follows at once, the code one edge later
        @(negedge fs);
        error_before = phase_error;
        code_before = fine_code;
        rise_at = 15;
        @(posedge fs);
        #5;
        if (phase_error == error_before) begin
            misses++;
            $display("MISS latency_error: no change after new samples");
        end
        code_expected = dut.code_next;
        if (fine_code != code_before && fine_code == code_expected) begin
            misses++;
            $display("MISS latency_code: the code changed before an fs edge");
        end
        @(posedge fs);
        #1;
        if (fine_code != code_expected) begin
            misses++;
            $display("MISS latency_code: code %0d after one edge, expected %0d", fine_code, code_expected);
        end

        $display("%s latency (%0d misses, spread direct edge %0d, reference edge %0d)",
                 misses == 0 ? "PASS" : "FAIL", misses, first_direct, first_reference);
        $finish;
    end

endmodule
