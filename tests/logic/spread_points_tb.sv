// Spread scale, training step and FCW steps on the two points of pll_core: alignment and the scale change at the top.
`timescale 1ns/1ps

module spread_points_tb;

    localparam int DELAY = 4;   // edges from the direct point to the reference accumulator's input

    logic               fs = 1'b0, rst_n = 1'b0;
    logic [47:0]        q;
    logic [4:0]         count = '0;
    logic [16:0]        spread_scale = 17'd32768;
    logic [20:0]        fcw = 21'd1310720;
    logic signed [15:0] training = '0;
    logic [4:0]         band;
    logic [15:0]        therm;
    logic [3:0]         sub;
    logic signed [14:0] phase_error;
    logic [9:0]         eps;
    logic [11:0]        period;
    logic signed [23:0] integrator;
    logic [16:0]        fine_code;
    logic [15:0]        spread, reciprocal;
    logic               running, tracking;

    int                 misses, late_changes, edges, filled;
    logic signed [21:0] direct_before [0:DELAY-1];     // newest first
    logic [20:0]        fcw_before [0:DELAY-1];
    logic signed [17:0] modulation_before [0:DELAY-1];
    logic [15:0]        profile_before;
    logic [16:0]        scale_before;

    pll_core #(.SPREAD_REFERENCE_DELAY(DELAY)) dut (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count, .fcw, .preset_band(5'd16), .preset_code(17'd32768),
        .preset_integrator(24'sd0), .gain(16'd13333), .gain_lower(16'd13333), .preset_period(12'd1600),
        .preset_reciprocal(16'd10486), .spread_en(1'b1), .direct_en(1'b1),
        .spread_scale, .training, .track_gains(16'hdd7f),
        .band, .therm, .sub, .phase_error, .eps, .period, .integrator, .fine_code, .spread, .reciprocal,
        .running, .tracking,
        .spread_knot(), .dither()
    );

    // the profile that the scaled spread of this cycle comes from, one edge old
    logic [15:0] profile_last = '0;
    always @(posedge fs) profile_last <= dut.profile;

    always #10 fs = !fs;

    // DCO at exactly 20 UI per cycle
    always @(posedge fs) begin
        #2;
        count <= count + 5'd20;
        for (int i = 0; i < 48; i++)
            q[i] <= ((i + 13) % 25) < 12;
    end

    // Each direct sample reaches the reference accumulator's input DELAY edges later, and the
    // accumulator adds the FCW less the modulation of that same edge. The per-cycle 1/P starts from
    // the same sample one edge earlier. The scale of the profile changes only where the direct
    // sample is zero.
    always @(posedge fs) begin
        for (int k = DELAY - 1; k > 0; k--) begin
            direct_before[k]     = direct_before[k - 1];
            fcw_before[k]        = fcw_before[k - 1];
            modulation_before[k] = modulation_before[k - 1];
        end
        direct_before[0]     = dut.point_direct;
        fcw_before[0]        = fcw;
        modulation_before[0] = dut.modulation;
        profile_before       = dut.profile;
        scale_before         = dut.scale;
        #1;
        filled = running ? filled + 1 : 0;
        if (filled > DELAY) begin
            edges++;
            if (dut.point_delayed[DELAY] != direct_before[DELAY - 1]
                || dut.fcw_reference != 21'($signed({1'b0, fcw_before[DELAY - 1]}) - 22'(modulation_before[DELAY - 1]))
                || dut.fcw_ahead != 21'($signed({1'b0, fcw_before[DELAY - 2]}) - 22'(modulation_before[DELAY - 2]))) begin
                misses++;
                if (misses <= 5)
                    $display("MISS spread_points: reference %0d, direct %0d edges before %0d", dut.point_delayed[DELAY],
                             DELAY, direct_before[DELAY - 1]);
            end
        end
        if (running && dut.scale != scale_before && profile_before != 16'd0)
            late_changes++;
    end

    task automatic report(input string name, input bit ok, input string detail);
        $display("%s %s (%s)", ok ? "PASS" : "FAIL", name, detail);
    endtask

    initial begin
        misses = 0;
        late_changes = 0;
        edges = 0;
        filled = 0;
        #25 rst_n = 1'b1;

        // half scale: the profile's bottom is half of 0.5 % of 20
        // the profile register takes the generator's bottom one edge after the generator, and the scaled
        // profile's half products one edge after that
        wait (dut.spreader.step == 9'd256);
        repeat (3) @(negedge fs);
        report("spread_scale_half", spread == 16'd3277 && profile_last == 16'd6554,
               $sformatf("direct %0d at the bottom, generator %0d", spread, profile_last));

        // a new scale written mid-profile waits for the top
        spread_scale = 17'd65536;
        repeat (100) @(negedge fs);
        report("spread_scale_waits", dut.scale == 17'd32768, $sformatf("scale %0d 100 cycles after the write", dut.scale));
        wait (dut.spreader.step == 9'd256);
        repeat (3) @(negedge fs);
        report("spread_scale_at_top", spread == 16'd6554 && late_changes == 0,
               $sformatf("direct %0d at the next bottom, %0d changes away from the top", spread, late_changes));

        // training step on both points
        @(negedge fs) training = 16'sd16384;
        #1 report("training_direct_at_once", dut.point_direct == 18'(spread) + 18'sd16384 && spread == profile_last,
                  $sformatf("direct point %0d, spread %0d, profile an edge before %0d", dut.point_direct, spread,
                            profile_last));
        repeat (40) @(negedge fs);
        training = -16'sd16384;
        #1 report("training_negative", dut.point_direct == 18'(spread) - 18'sd16384,
                  $sformatf("direct point %0d, spread %0d", dut.point_direct, spread));
        repeat (40) @(negedge fs);
        training = 16'sd0;
        repeat (40) @(negedge fs);

        // an FCW step reaches the direct point at once and the reference DELAY edges later
        fcw = 21'd1310720 + 21'd6554;
        #1 report("fcw_step_direct", dut.fcw_offset == -22'sd6554 && dut.point_direct == 22'(spread) - 22'sd6554,
                  $sformatf("offset %0d, direct point %0d, spread %0d", dut.fcw_offset, dut.point_direct, spread));
        repeat (40) @(negedge fs);
        fcw = 21'd1310720 - 21'd3277;
        repeat (40) @(negedge fs);
        report("spread_points_aligned", misses == 0 && edges > 800, $sformatf("%0d misaligned of %0d edges", misses, edges));

        $finish;
    end

endmodule
