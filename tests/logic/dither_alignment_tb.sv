// Dither alignment through the loop pipeline: an ideal TDC apart from the dither, and the detector's error.
`timescale 1ns/1ps

module dither_alignment_tb;

    localparam int  PERIOD_STAGES = 25;     // DCO period in TDC stages
    localparam int  HIGH_STAGES   = 12;
    localparam real START_PHASE   = 7.3;    // UI, away from a wrap with any dither
    localparam int  EDGES         = 600;
    localparam int  SETTLE        = 8;      // loop edges left out at the start
    localparam real LIMIT         = 1.0 / 32.0 / PERIOD_STAGES;   // UI, 1/32 stage

    logic               fs = 1'b0, rst_n = 1'b0;
    logic [47:0]        q;
    logic [4:0]         count;
    logic [3:0]         lines;
    logic [9:0]         eps;
    logic signed [14:0] phase_error;
    logic [9:0]         eps_before;
    bit                 neighbour;
    int                 edge_index, judged, every_edges;
    real                phase, sampled;
    real                exact [0:EDGES+7];   // sampled fraction of each edge, UI
    real                residual [0:EDGES+7];
    real                mean, worst;

    pll_core dut (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count, .fcw(21'd1310720), .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'(PERIOD_STAGES * 64)),
        .preset_reciprocal(16'd10486), .spread_en(1'b0), .direct_en(1'b0),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hdd7f),
        .band(), .therm(), .sub(), .phase_error, .eps, .period(), .integrator(), .fine_code(), .spread(),
        .reciprocal(), .spread_knot(), .dither(lines), .running(), .tracking()
    );

    always #10 fs = !fs;

    // A chain of fixed stages sampling the DCO, whose rising edge is at whole UI, sample i taken i + 1
    // stages before the sampling instant.
    function automatic logic [47:0] chain(input real fraction);
        real back;
        for (int i = 0; i < 48; i++) begin
            back = fraction * PERIOD_STAGES - (i + 1);
            back = back - PERIOD_STAGES * $floor(back / PERIOD_STAGES);
            chain[i] = back < HIGH_STAGES;
        end
    endfunction

    // DCO AND TDC
    // The DCO runs exactly 20 UI a cycle whatever the code. Each fs edge is delayed by the value of the
    // dither lines over the cycle before it, in sixteenths of a stage, and its samples appear just after it.
    always @(posedge fs) begin
        sampled = phase + lines / 16.0 / PERIOD_STAGES;
        if (rst_n)
            edge_index++;
        #2;
        exact[edge_index] = sampled - $floor(sampled);
        count <= 5'($rtoi($floor(sampled)) & 31);
        q <= chain(sampled - $floor(sampled));
        phase += 20.0;
    end

    initial begin
        neighbour = $test$plusargs("neighbour");
        edge_index = 0;
        judged = 0;
        every_edges = 0;
        phase = START_PHASE;
        count = 5'($rtoi(START_PHASE));
        q = chain(START_PHASE - $floor(START_PHASE));
        #25 rst_n = 1'b1;

        // RESIDUAL
        // The error of edge n is registered three edges after its samples and its eps one edge before
        // that. The error plus the TDC's own quantisation (eps less the exact sampled fraction) is the
        // error of an exact TDC, which with the dither taken out of the same edge does not move.
        eps_before = '0;
        while (edge_index < EDGES) begin
            @(posedge fs);
            #1;
            if (dut.s3_running && edge_index - 3 >= SETTLE) begin
                residual[judged] = phase_error / 1024.0 + (eps_before / 1024.0 - exact[edge_index - 3]);
                judged++;
                every_edges += dut.fraction.every_edge;
            end
            eps_before = eps;
        end

        mean = 0.0;
        for (int k = 0; k < judged; k++)
            mean += residual[k] / judged;
        worst = 0.0;
        for (int k = 0; k < judged; k++)
            if ($abs(residual[k] - mean) > worst)
                worst = $abs(residual[k] - mean);

        // A run of the core patched to take out the neighbouring edge's dither must leave more.
        if (neighbour)
            $display("%s dither_alignment_neighbour (worst %0.5f UI from the mean, limit %0.5f UI, over %0d edges)",
                     (judged > 500 && worst > LIMIT) ? "PASS" : "FAIL", worst, LIMIT, judged);
        else
            $display("%s dither_alignment (worst %0.5f UI from the mean %0.4f, limit %0.5f UI, over %0d edges, %0d of them every-edge)",
                     (judged > 500 && worst <= LIMIT) ? "PASS" : "FAIL", worst, mean, LIMIT, judged, every_edges);
        $finish;
    end

endmodule
