// Registers on the loop path and on the two spread paths of the loop logic, counted against twin cores.
`timescale 1ns/1ps

module latency_tb #(
    parameter int SPREAD_DELAY = 4
);

    localparam int DIRECT_REGISTERS = 4;   // direct point to the code registers
    localparam int ERROR_EDGES      = 3;   // samples to the phase_error register
    localparam int CODE_EDGES       = 4;   // samples to the code registers
    localparam int STEP_EDGE        = 150;
    localparam int RISE_FIRST       = 6;
    localparam int RISE_STEPPED     = 15;

    logic               fs = 1'b0, rst_n = 1'b0;
    logic [47:0]        q, q_stepped;
    logic [4:0]         count;
    logic signed [14:0] phase_error, error_steady, error_stepped;
    logic [16:0]        fine_code, code_undirected, code_steady, code_stepped;
    logic               running;
    int                 misses, edge_index, direct_edge, code_edge, input_edge, reference_edge;
    int                 error_edge, stepped_code_edge, start_error, last_posedge;
    logic [16:0]        code_expected;
    logic [20:0]        reference_before;
    logic               running_before;

    // The first edge at which the outputs of two cores part counts the registers. The main core and
    // its twin differ only in the direct point's path into the code. The spread would drive the open
    // loop's code to a rail, so the phase step is taken on a pair without it.
    pll_core #(.SPREAD_REFERENCE_DELAY(SPREAD_DELAY)) dut (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b1), .direct_en(1'b1),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band(), .therm(), .sub(), .phase_error, .eps(), .period(), .integrator(), .fine_code, .spread(),
        .reciprocal(), .spread_knot(), .dither(), .running, .tracking()
    );

    pll_core #(.SPREAD_REFERENCE_DELAY(SPREAD_DELAY)) undirected (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b1), .direct_en(1'b0),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band(), .therm(), .sub(), .phase_error(), .eps(), .period(), .integrator(), .fine_code(code_undirected),
        .spread(), .reciprocal(), .spread_knot(), .dither(), .running(), .tracking()
    );

    pll_core #(.SPREAD_REFERENCE_DELAY(SPREAD_DELAY)) steady (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b0), .direct_en(1'b1),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band(), .therm(), .sub(), .phase_error(error_steady), .eps(), .period(), .integrator(),
        .fine_code(code_steady), .spread(), .reciprocal(), .spread_knot(), .dither(), .running(), .tracking()
    );

    pll_core #(.SPREAD_REFERENCE_DELAY(SPREAD_DELAY)) stepped (
        .fs, .rst_n, .measure_rst_n(rst_n), .q(q_stepped), .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b0), .direct_en(1'b1),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band(), .therm(), .sub(), .phase_error(error_stepped), .eps(), .period(), .integrator(),
        .fine_code(code_stepped), .spread(), .reciprocal(), .spread_knot(), .dither(), .running(), .tracking()
    );

    always #10 fs = !fs;

    function automatic logic [47:0] pattern(input int rise_position);
        for (int i = 0; i < 48; i++)
            pattern[i] = ((i - rise_position - 1 + 250) % 25) >= 13;
    endfunction

    // DCO at exactly 20 UI per cycle, counter and TDC consistent. The samples of edge n appear just
    // after it, and the stepped core's samples move by nine stages from edge STEP_EDGE on.
    always @(posedge fs) begin
        last_posedge = $time;
        if (rst_n)
            edge_index++;
        #2;
        count <= count + 5'd20;
        q <= pattern(RISE_FIRST);
        q_stepped <= pattern(edge_index >= STEP_EDGE ? RISE_STEPPED : RISE_FIRST);
    end

    // the code registers move only on an fs edge
    always @(fine_code)
        if (rst_n && $time != last_posedge) begin
            misses++;
            $display("MISS latency_code: the code changed at %0t, away from an fs edge", $time);
        end

    task automatic first_at(inout int edge_found, input bit condition);
        if (edge_found < 0 && condition)
            edge_found = edge_index;
    endtask

    function automatic int first_eps(input int rise_position);
        return ((rise_position * 2 + 3) * 10486 + 256) >> 9;
    endfunction

    initial begin
        misses = 0;
        edge_index = 0;
        last_posedge = 0;
        direct_edge = -1;
        code_edge = -1;
        input_edge = -1;
        reference_edge = -1;
        error_edge = -1;
        stepped_code_edge = -1;
        start_error = 0;
        count = 5'd0;
        q = pattern(RISE_FIRST);
        q_stepped = pattern(RISE_FIRST);
        #25 rst_n = 1'b1;

        while (edge_index < STEP_EDGE + 20) begin
            @(negedge fs);
            reference_before = dut.reference;
            running_before = dut.running;
            code_expected = dut.code_next;
            @(posedge fs);
            #1;
            if (fine_code != code_expected) begin
                misses++;
                $display("MISS latency_direct: code register does not hold its input");
            end
            if (dut.s3_start)
                start_error = phase_error;

            // spread: the direct point, the code registers and the reference accumulator's input and register
            first_at(direct_edge, dut.point_direct != 0);
            first_at(code_edge, fine_code != code_undirected);
            first_at(input_edge, dut.fcw_reference != 21'd1310720);
            first_at(reference_edge, running_before && dut.reference - reference_before != 21'd1310720);

            // phase step on the samples of edge STEP_EDGE
            first_at(error_edge, error_stepped != error_steady);
            first_at(stepped_code_edge, code_stepped != code_steady);
        end

        if (direct_edge < 0 || code_edge - direct_edge != DIRECT_REGISTERS) begin
            misses++;
            $display("MISS latency_spread_direct: direct point at edge %0d, code at edge %0d, expected %0d edges",
                     direct_edge, code_edge, DIRECT_REGISTERS);
        end
        if (input_edge - direct_edge != SPREAD_DELAY) begin
            misses++;
            $display("MISS latency_spread_reference: direct point at edge %0d, reference input at edge %0d, expected %0d edges",
                     direct_edge, input_edge, SPREAD_DELAY);
        end
        // the DCO runs the code for one cycle before the edge whose reference phase carries the sample
        if (reference_edge - code_edge != 1) begin
            misses++;
            $display("MISS latency_spread: code at edge %0d, reference at edge %0d", code_edge, reference_edge);
        end
        if (error_edge - STEP_EDGE != ERROR_EDGES) begin
            misses++;
            $display("MISS latency_error: samples of edge %0d, phase error at edge %0d, expected %0d edges",
                     STEP_EDGE, error_edge, ERROR_EDGES);
        end
        if (stepped_code_edge - STEP_EDGE != CODE_EDGES) begin
            misses++;
            $display("MISS latency_code: samples of edge %0d, code at edge %0d, expected %0d edges",
                     STEP_EDGE, stepped_code_edge, CODE_EDGES);
        end
        // the reference phase starts half a UI beyond the first edge's count
        if (start_error != 512 - first_eps(RISE_FIRST)) begin
            misses++;
            $display("MISS latency_start_reference: first error %0d, expected %0d", start_error,
                     512 - first_eps(RISE_FIRST));
        end

        $display("%s latency (%0d misses, spread direct edge %0d, code edge %0d, reference input edge %0d, reference edge %0d, error %0d and code %0d edges after the samples)",
                 misses == 0 ? "PASS" : "FAIL", misses, direct_edge, code_edge, input_edge, reference_edge,
                 error_edge - STEP_EDGE, stepped_code_edge - STEP_EDGE);
        $finish;
    end

endmodule
