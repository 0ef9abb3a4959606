// Loop datapath of the PLL on the sampling clock, from TDC and counter samples to DCO controls.
module pll_core #(
    parameter int SPREAD_REFERENCE_DELAY = 1,
    parameter int ACQUISITION_CYCLES     = 32
) (
    input  logic               fs,
    input  logic               rst_n,
    input  logic [47:0]        q,
    input  logic [4:0]         count,
    input  logic [20:0]        fcw,                 // 5 integer, 16 fraction bits
    input  logic [4:0]         preset_band,
    input  logic [16:0]        preset_code,         // 9 integer, 8 fraction bits
    input  logic signed [23:0] preset_integrator,   // UI per cycle, 18 fraction bits
    input  logic [15:0]        gain,                // LSB per UI per cycle, 6 fraction bits, loop and upper half
    input  logic [15:0]        gain_lower,          // the same, lower half of the spread's depth
    input  logic [11:0]        preset_period,       // stages, 6 fraction bits
    input  logic [15:0]        preset_reciprocal,   // 1/stages, 18 fraction bits
    input  logic               spread_en,
    input  logic               direct_en,
    input  logic [16:0]        spread_scale,        // profile scale, 65536 = generator depth
    input  logic signed [15:0] training,            // UI per cycle, 16 fraction bits, added to the spread
    input  logic [15:0]        track_gains,         // rho shift, rho mantissa, alpha shift, alpha mantissa
    output logic [4:0]         band,
    output logic [15:0]        therm,
    output logic [3:0]         sub,
    output logic signed [14:0] phase_error,
    output logic [9:0]         eps,
    output logic [11:0]        period,
    output logic signed [23:0] integrator,
    output logic [16:0]        fine_code,
    output logic [15:0]        spread,
    output logic [15:0]        reciprocal,
    output logic [15:0]        spread_knot,         // half the current depth, UI per cycle, 16 fraction bits
    output logic [3:0]         dither,              // TDC dither lines for the next fs edge
    output logic               running,
    output logic               tracking
);

    // LOOP GAINS
    localparam logic [3:0] ALPHA_ACQUIRE_M = 4'd1, RHO_ACQUIRE_M = 4'd1;
    localparam logic [3:0] ALPHA_ACQUIRE_S = 4'd1, RHO_ACQUIRE_S = 4'd5;

    logic [1:0]         reset_sync;
    logic               rst_early_n;
    logic               rst_int_n;
    logic               start;

    logic [5:0]         rise, fall, high_width, low_width;
    logic               rise_valid, fall_valid, high_valid, low_valid;
    logic [5:0]         edge_count, falling_count;
    logic [10:0]        position_sum;
    logic               newest_falling, every_edge;
    logic [15:0]        profile_direct, depth;
    logic [3:0]         dither_current;
    logic [32:0]        scaled_depth;
    logic [15:0]        excess;
    logic signed [16:0] gain_step;
    logic signed [33:0] excess_scaled;
    logic [32:0]        scaled_direct;
    logic [16:0]        scale;
    logic [15:0]        spread_direct;
    logic signed [17:0] modulation;
    logic [20:0]        fcw_anchor;
    logic signed [21:0] fcw_offset;
    logic signed [21:0] point_direct, point_reference;
    logic signed [21:0] point_history [0:1];
    logic [20:0]        fcw_reference;
    logic [20:0]        reference;
    logic signed [23:0] correction;

    logic signed [24:0] command;
    logic signed [19:0] command_clamped;
    logic signed [36:0] scaled;
    logic signed [22:0] delta;
    logic signed [23:0] code_wide;
    logic [16:0]        code_next;
    logic [8:0]         applied;
    logic [4:0]         band_registered;
    logic [15:0]        therm_registered, preset_therm;
    logic [3:0]         sub_registered;

    // RESET SYNCHRONIZER
    always_ff @(posedge fs or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // The code registers leave reset one cycle ahead of the loop, so the DCO already runs the
    // preset code over the cycle whose samples start the loop.
    assign rst_early_n = reset_sync[0];
    assign rst_int_n   = reset_sync[1];

    // LOOP START
    assign start = rst_int_n && !running && (rise_valid || fall_valid);

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n)
            running <= 1'b0;
        else if (start)
            running <= 1'b1;

    // DCO PHASE
    tdc_decoder decoder (
        .q, .rise, .rise_valid, .fall, .fall_valid,
        .high_width, .high_valid, .low_width, .low_valid,
        .edge_count, .falling_count, .position_sum, .newest_falling
    );

    dither sampling_dither (.clk(fs), .rst_n(rst_int_n), .code(dither), .current(dither_current));

    tdc_normalizer normalizer (
        .clk(fs), .rst_n(rst_int_n), .preset_period, .preset_reciprocal,
        .rise, .rise_valid, .fall, .fall_valid,
        .high_width, .high_valid, .low_width, .low_valid,
        .edge_count, .falling_count, .position_sum, .newest_falling, .fcw(fcw_reference), .band,
        .eps, .period, .reciprocal, .every_edge
    );

    // SPREAD
    spread_generator #(.REFERENCE_DELAY(SPREAD_REFERENCE_DELAY)) spreader (
        .clk(fs), .rst_n(rst_int_n), .enable(spread_en && (start || running)), .fcw,
        .direct(profile_direct), .reference(), .depth
    );

    // The scale waits for a zero sample, so a new depth starts at the top of the profile.
    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n)
            scale <= 17'd65536;
        else if (profile_direct == 16'd0)
            scale <= spread_scale;

    // BOTH POINTS
    // The scaled profile, the signed training step and any FCW change since the loop started go
    // into the direct point, and the reference path takes their sum one cycle later. The reference
    // accumulator then adds the FCW of the loop start less that sum, so the detector's own spread
    // input stays at zero and an FCW write reaches both points like a spread sample.
    assign scaled_direct = profile_direct * scale + 33'd32768;
    assign spread_direct = (scaled_direct[32:16] > 17'd65535) ? 16'hffff : scaled_direct[31:16];
    assign spread        = spread_direct;
    assign modulation    = $signed({2'b0, spread_direct}) + 18'(training);
    assign fcw_offset    = running ? $signed({1'b0, fcw_anchor}) - $signed({1'b0, fcw}) : 22'sd0;
    assign point_direct  = 22'(modulation) + fcw_offset;

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n)
            fcw_anchor <= '0;
        else if (!running)
            fcw_anchor <= fcw;

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            point_history[0] <= '0;
            point_history[1] <= '0;
        end else begin
            point_history[0] <= point_direct;
            point_history[1] <= point_history[0];
        end

    generate
        if (SPREAD_REFERENCE_DELAY == 0) begin : g_delay0
            assign point_reference = point_direct;
        end else if (SPREAD_REFERENCE_DELAY == 1) begin : g_delay1
            assign point_reference = point_history[0];
        end else begin : g_delay2
            assign point_reference = point_history[1];
        end
    endgenerate

    assign fcw_reference = 21'($signed({1'b0, running ? fcw_anchor : fcw}) - point_reference);

    // PHASE ERROR AND FILTER
    phase_detector detector (
        .clk(fs), .rst_n(rst_int_n), .start, .running, .fcw(fcw_reference), .spread(16'd0),
        .count, .eps, .dither(dither_current), .reciprocal, .error(phase_error), .reference
    );

    loop_filter #(.ACQUIRE_CYCLES(ACQUISITION_CYCLES)) filter (
        .clk(fs), .rst_n(rst_int_n), .start, .running, .error(phase_error), .preset_integrator,
        .alpha_acquire_mantissa(ALPHA_ACQUIRE_M), .alpha_acquire_shift(ALPHA_ACQUIRE_S),
        .rho_acquire_mantissa(RHO_ACQUIRE_M), .rho_acquire_shift(RHO_ACQUIRE_S),
        .alpha_track_mantissa(track_gains[3:0]), .alpha_track_shift(track_gains[7:4]),
        .rho_track_mantissa(track_gains[11:8]), .rho_track_shift(track_gains[15:12]),
        .correction, .integrator, .tracking
    );

    // NORMALISATION AND DIRECT POINT
    // A larger code means a lower frequency, so the correction is subtracted and the spread added.
    assign command = 25'(correction) - ((direct_en ? 25'(modulation) : 25'sd0) + 25'(fcw_offset)) * 25'sd4;

    always_comb begin
        if (command > 25'sd2097151)
            command_clamped = 20'sd524287;
        else if (command < -25'sd2097152)
            command_clamped = -20'sd524288;
        else
            command_clamped = 20'(command >>> 2);
    end

    // TWO GAINS
    // Beyond half the depth the direct code continues from the knot with the lower half's gain, so the
    // code is piecewise linear and continuous. The loop's correction and the other direct terms keep the
    // upper half's gain.
    assign scaled_depth  = depth * scale;
    assign spread_knot   = scaled_depth[32:17];
    assign excess        = (direct_en && spread_direct > spread_knot) ? spread_direct - spread_knot : 16'd0;
    assign gain_step     = $signed({1'b0, gain_lower}) - $signed({1'b0, gain});
    assign excess_scaled = $signed({1'b0, excess}) * gain_step;

    assign scaled    = command_clamped * $signed({1'b0, gain}) - 37'(excess_scaled);
    assign delta     = 23'((scaled + 37'sd8192) >>> 14);
    assign code_wide = $signed({7'd0, preset_code}) - 24'(delta);
    assign code_next = (code_wide < 0) ? 17'd0
                     : (code_wide > 24'sd65536) ? 17'd65536 : 17'(code_wide);

    // CODE REGISTERS
    sigma_delta modulator (
        .clk(fs), .rst_n(rst_early_n), .code(code_next), .therm(therm_registered), .sub(sub_registered), .applied
    );

    always_ff @(posedge fs or negedge rst_early_n)
        if (!rst_early_n) begin
            band_registered <= '0;
            fine_code       <= '0;
        end else begin
            band_registered <= preset_band;
            fine_code       <= code_next;
        end

    // PRESET THROUGH RESET
    // The DCO runs through reset, so the outputs show the preset band and code until the code
    // registers have been clocked once out of reset, and the loop starts from the DCO it will steer.
    always_comb
        for (int k = 0; k < 16; k++)
            preset_therm[k] = (preset_code[16:12] > 5'(k));

    assign band  = rst_int_n ? band_registered : preset_band;
    assign therm = rst_int_n ? therm_registered : preset_therm;
    assign sub   = rst_int_n ? sub_registered : preset_code[11:8];

endmodule
