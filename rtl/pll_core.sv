// Loop datapath of the PLL on the sampling clock: a pipeline of four fs cycles from the TDC and counter
// samples to the DCO's code registers, and the direct point beside it.
//
// Stage 1  edge search on the samples; beside it the edge's reference phase, count, dither and 1/P, and
//          the 1/(N P) table
// Stage 2  fraction of the DCO phase: every-edge mean or newest edge; the dither delay in UI
// Stage 3  phase detector
// Stage 4  loop filter and code: one product of the phase error, sigma-delta, code registers
//
// The code formed from the samples of fs edge n is registered at edge n + 4 (LATENCY). The direct point
// goes through DIRECT_REGISTERS registers from its sum to the code registers, so the reference
// accumulator takes each spread sample that many cycles after the direct point, and the phase it
// forms travels down the pipeline with its edge.
module pll_core #(
    parameter int SPREAD_REFERENCE_DELAY = 4,   // cycles from the direct point to the reference accumulator, 2 to 8
    parameter int ACQUISITION_CYCLES     = 32
) (
    input  logic               fs,
    input  logic               rst_n,
    input  logic               measure_rst_n,       // period measurement, held through the loop's resets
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
    output logic signed [14:0] phase_error,         // registered at the end of stage 3
    output logic [9:0]         eps,                 // registered at the end of stage 2
    output logic [11:0]        period,
    output logic signed [23:0] integrator,
    output logic [16:0]        fine_code,
    output logic [15:0]        spread,
    output logic [15:0]        reciprocal,
    output logic [15:0]        spread_knot,         // half the current depth, UI per cycle, 16 fraction bits
    output logic [3:0]         dither,              // TDC dither lines for the next fs edge
    output logic               period_ready,        // TDC period measured on the band shown
    output logic               running,
    output logic               tracking
);

    localparam int LATENCY          = 4;   // fs edges from the samples to the code registers
    localparam int DIRECT_REGISTERS = 4;   // direct point, its products, the code base, the code
    localparam int HISTORY          = 8;

    // LOOP GAINS
    // Acquisition gear for four cycles of latency, from the discrete loop (architecture, Loop).
    localparam logic [3:0] ALPHA_ACQUIRE_M = 4'd9, ALPHA_ACQUIRE_S = 4'd6;   // 9/64
    localparam logic [3:0] RHO_ACQUIRE_M   = 4'd1, RHO_ACQUIRE_S   = 4'd7;   // 1/128

    logic [1:0]         reset_sync, measure_sync;
    logic               rst_measure_n;
    logic               rst_early_n;
    logic               rst_int_n;
    logic               start;

    // stage 1
    logic [5:0]         rise, fall, high_width, low_width;
    logic               rise_valid, fall_valid, high_valid, low_valid;
    logic [5:0]         edge_count, falling_count;
    logic [10:0]        position_sum;
    logic               newest_falling;
    logic [3:0]         dither_current;
    logic [20:0]        reference;           // reference phase of the edge sampled at this fs edge, 16 fraction bits
    logic [14:0]        reference_now;
    logic [20:0]        fcw_edge;            // FCW less the spread of the edge sampled at this fs edge
    logic [15:0]        one_reciprocal;
    logic               every_ready;
    logic signed [15:0] duty;

    logic [5:0]         s1_rise, s1_fall, s1_high_width, s1_low_width;
    logic               s1_rise_valid, s1_fall_valid, s1_high_valid, s1_low_valid;
    logic [5:0]         s1_edge_count, s1_falling_count;
    logic [10:0]        s1_position_sum;
    logic               s1_newest_falling;
    logic [4:0]         s1_count;
    logic [14:0]        s1_reference;
    logic [14:0]        s1_dither;           // the edge's sampling delay in UI, 10 fraction bits
    logic [20:0]        s1_fcw;
    logic               s1_start, s1_running;
    logic [1:0]         s1_filled;           // the stage 1 registers and the FCW beside them hold an edge
    logic [1:0]         s1_sampled;          // the half periods hold an edge

    // stage 2
    logic [14:0]        s2_offset;           // reference phase less the count, plus the dither delay
    logic               s2_start, s2_running;

    // stage 3
    logic signed [14:0] detector_error;
    logic               s3_start, s3_running;
    // copies of the phase error register for the code's product and for the integrator's step, so that
    // no bit drives every product
    logic signed [14:0] error_code, error_step, error_filter;

    // direct point
    logic [15:0]        profile_direct, profile, depth;
    logic [16:0]        scale;
    logic [32:0]        scaled_direct;
    logic [24:0]        direct_low, knot_low;     // half products of the profile and the depth with the scale
    logic [23:0]        direct_high, knot_high;
    logic [15:0]        spread_direct;
    logic signed [17:0] modulation;
    logic [20:0]        fcw_anchor, fcw_base;
    logic signed [21:0] fcw_offset;
    logic signed [21:0] point_direct;
    logic signed [21:0] point_history [0:HISTORY-1];
    logic signed [21:0] point_delayed [0:HISTORY];
    logic [20:0]        fcw_reference, fcw_ahead;
    logic [32:0]        scaled_depth;
    logic [15:0]        excess;
    logic signed [16:0] gain_step;

    // code
    logic signed [21:0] p1_direct;           // UI per cycle, 16 fraction bits, into the code
    logic [15:0]        p1_excess;
    logic signed [38:0] p2_direct;           // times the gain, 22 fraction bits of an LSB
    logic signed [33:0] p2_excess;
    logic signed [23:0] integrator_now;
    logic [27:0]        gi_low;
    logic signed [28:0] gi_high;
    logic signed [32:0] gi;                  // gain times integrator, 16 fraction bits of an LSB
    logic signed [35:0] base;                // code less the terms of the current error, 16 fraction bits
    logic               tracking_next, handover_now;
    logic [19:0]        alpha_track_10, rho_track_10, alpha_acquire_10, rho_acquire_10;   // 10 fraction bits
    logic [27:0]        alpha_track_22, rho_track_22, alpha_acquire_22, rho_acquire_22;   // 22 fraction bits
    logic [13:0]        k_loop;              // gain times (alpha + rho), LSB per UI, 6 fraction bits
    logic [23:0]        k_integral;          // gain times rho, LSB per UI, 22 fraction bits
    logic signed [25:0] k_handover;          // the gain times the change of alpha at the gear change
    logic signed [24:0] r_now, r_before;     // the integrator's last increments times the gain, 16 fraction bits
    logic signed [42:0] r_product;
    logic signed [14:0] handover_error;
    logic signed [37:0] code_sum;            // 16 fraction bits of an LSB, the residue in it
    logic signed [29:0] code_wide, code_total;
    logic [7:0]         residue;
    logic [16:0]        code_next;
    logic [8:0]         applied;
    logic [4:0]         band_registered;
    logic [15:0]        therm_registered, preset_therm;
    logic [3:0]         sub_registered;

    // gated clocks of the slow banks, and the words each bank was last formed from
    logic               anchor_clk, scale_clk, knot_clk, product_clk;
    logic               knot_enable, product_enable, coefficient_enable;
    logic [15:0]        knot_depth;
    logic [16:0]        knot_scale;
    logic               knot_moved;
    logic [15:0]        product_gain, product_gains;
    logic               product_moved;
    logic               coefficient_tracking;

    // A product of the gain with a gain mantissa and shift, with the given fraction bits.
    function automatic logic [35:0] gain_product(input logic [15:0] g, input logic [3:0] mantissa,
                                                 input logic [3:0] shift, input int fraction);
        logic [55:0] wide;
        wide = (56'(g) * 56'(mantissa)) << (fraction - 6);
        return 36'(wide >> shift);
    endfunction

    // The dithered edge was sampled late by dither/16 of a stage, which the edge's 1/P turns into UI.
    function automatic logic [14:0] dither_delay(input logic [3:0] code, input logic [15:0] reciprocal);
        return 15'((20'(code) * 20'(reciprocal) + 20'd2048) >> 12);
    endfunction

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

    always_ff @(posedge fs or negedge measure_rst_n)
        if (!measure_rst_n)
            measure_sync <= '0;
        else
            measure_sync <= {measure_sync[0], 1'b1};

    assign rst_measure_n = measure_sync[1];

    // ===== STAGE 1: EDGE SEARCH, AND THE EDGE'S OWN VALUES BESIDE IT =====
    tdc_decoder decoder (
        .q, .rise, .rise_valid, .fall, .fall_valid,
        .high_width, .high_valid, .low_width, .low_valid,
        .edge_count, .falling_count, .position_sum, .newest_falling
    );

    assign start = rst_int_n && !running && (rise_valid || fall_valid);

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n)
            running <= 1'b0;
        else if (start)
            running <= 1'b1;

    dither sampling_dither (.clk(fs), .rst_n(rst_int_n), .code(dither), .current(dither_current));

    // REFERENCE ACCUMULATOR
    // The register holds the reference phase of the edge sampled at this fs edge. The first loop edge
    // starts it half a UI beyond its count, and each later edge adds its FCW less its spread sample.
    assign reference_now = start ? {count, 10'd512} : 15'((reference + 21'd32) >> 6);

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            reference <= '0;
            fcw_edge  <= '0;
        end else begin
            if (start)
                reference <= {count, 16'h8000} + fcw_reference;
            else if (running)
                reference <= reference + fcw_reference;
            fcw_edge <= fcw_reference;
        end

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            s1_rise           <= '0;
            s1_rise_valid     <= 1'b0;
            s1_fall           <= '0;
            s1_fall_valid     <= 1'b0;
            s1_edge_count     <= '0;
            s1_falling_count  <= '0;
            s1_position_sum   <= '0;
            s1_newest_falling <= 1'b0;
            s1_count          <= '0;
            s1_reference      <= '0;
            s1_dither         <= '0;
            s1_fcw            <= '0;
            s1_start          <= 1'b0;
            s1_running        <= 1'b0;
            s1_filled         <= '0;
        end else begin
            s1_rise           <= rise;
            s1_rise_valid     <= rise_valid;
            s1_fall           <= fall;
            s1_fall_valid     <= fall_valid;
            s1_edge_count     <= edge_count;
            s1_falling_count  <= falling_count;
            s1_position_sum   <= position_sum;
            s1_newest_falling <= newest_falling;
            s1_count          <= count;
            s1_reference      <= reference_now;
            s1_dither         <= dither_delay(dither_current, reciprocal);
            s1_fcw            <= fcw_edge;
            s1_start          <= start;
            s1_running        <= running;
            s1_filled         <= {s1_filled[0], 1'b1};
        end

    // The half periods feed the period measurement, which runs through the loop's resets, so that the loop
    // starts on a period measured on the band that the DCO runs.
    always_ff @(posedge fs or negedge rst_measure_n)
        if (!rst_measure_n) begin
            s1_high_width <= '0;
            s1_high_valid <= 1'b0;
            s1_low_width  <= '0;
            s1_low_valid  <= 1'b0;
            s1_sampled    <= '0;
        end else begin
            s1_high_width <= high_width;
            s1_high_valid <= high_valid;
            s1_low_width  <= low_width;
            s1_low_valid  <= low_valid;
            s1_sampled    <= {s1_sampled[0], 1'b1};
        end

    // ===== STAGES 1 AND 2: PERIOD AND FRACTION =====
    tdc_normalizer normalizer (
        .clk(fs), .rst_n(rst_measure_n), .preset_period, .preset_reciprocal,
        .high_width(s1_high_width), .high_valid(s1_high_valid), .low_width(s1_low_width), .low_valid(s1_low_valid),
        .fcw(s1_fcw), .fcw_ahead, .band, .sample_valid(s1_sampled[1]), .loop_valid(s1_filled[1]), .period_ready,
        .period, .one_reciprocal, .reciprocal, .every_ready, .duty
    );

    tdc_fraction fraction (
        .clk(fs), .rst_n(rst_int_n), .reciprocal, .every_ready, .next_edge_count(edge_count),
        .rise(s1_rise), .rise_valid(s1_rise_valid), .fall(s1_fall), .fall_valid(s1_fall_valid),
        .edge_count(s1_edge_count), .falling_count(s1_falling_count), .position_sum(s1_position_sum),
        .newest_falling(s1_newest_falling), .one_reciprocal, .duty, .eps, .every_edge()
    );

    // The detector's terms that do not wait for the fraction are summed here.
    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            s2_offset    <= '0;
            s2_start     <= 1'b0;
            s2_running   <= 1'b0;
        end else begin
            s2_offset    <= s1_reference - {s1_count, 10'd0} + s1_dither;
            s2_start     <= s1_start;
            s2_running   <= s1_running;
        end

    // ===== STAGE 3: PHASE DETECTOR =====
    phase_detector detector (
        .clk(fs), .rst_n(rst_int_n), .start(s2_start), .running(s2_running), .offset(s2_offset),
        .eps, .error(detector_error)
    );

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            phase_error <= '0;
            error_code  <= '0;
            error_step  <= '0;
            error_filter <= '1;
            s3_start    <= 1'b0;
            s3_running  <= 1'b0;
        end else begin
            phase_error <= detector_error;
            error_code  <= detector_error;
            // the detector gives 0 on an edge outside the loop, so this gate changes nothing but keeps
            // the copy from being merged with the others
            error_step  <= (s2_start || s2_running) ? detector_error : 15'sd0;
            // The loop filter's own copy starts the integrator's path at a lightly loaded register. It resets to
            // all ones, so that synthesis merges none of its bits with error_step's, and the filter reads it only
            // in the loop.
            error_filter <= (s2_start || s2_running) ? detector_error : 15'sd0;
            s3_start    <= s2_start;
            s3_running  <= s2_running;
        end

    // ===== DIRECT POINT =====
    spread_generator spreader (
        .clk(fs), .rst_n(rst_int_n), .enable(spread_en && (start || running)), .fcw,
        .direct(profile_direct), .depth
    );

    // The generator's product is registered, and its product with the scale is formed as two half
    // products registered before their sum. The scale waits for a zero sample, so a new depth starts at
    // the top of the profile.
    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            profile     <= '0;
            direct_low  <= '0;
            direct_high <= '0;
        end else begin
            profile     <= profile_direct;
            direct_low  <= 25'(profile) * 25'(scale[8:0]);
            direct_high <= 24'(profile) * 24'(scale[16:9]);
        end

    clock_gate scale_gate (.clk(fs), .enable(profile == 16'd0), .gated_clk(scale_clk));

    always_ff @(posedge scale_clk or negedge rst_int_n)
        if (!rst_int_n)
            scale <= 17'd65536;
        else if (profile == 16'd0)
            scale <= spread_scale;

    // The scaled profile, the signed training step and any FCW change since the loop started go
    // into the direct point, and the reference accumulator takes their sum SPREAD_REFERENCE_DELAY
    // cycles later, when the DCO runs the code that carries it. The reference accumulator adds the
    // FCW of the loop start less that sum, so an FCW write reaches both points like a spread sample.
    assign scaled_direct = (33'(direct_high) << 9) + 33'(direct_low) + 33'd32768;
    assign spread_direct = (scaled_direct[32:16] > 17'd65535) ? 16'hffff : scaled_direct[31:16];
    assign spread        = spread_direct;
    assign modulation    = $signed({2'b0, spread_direct}) + 18'(training);
    assign fcw_offset    = running ? $signed({1'b0, fcw_anchor}) - $signed({1'b0, fcw}) : 22'sd0;
    assign point_direct  = 22'(modulation) + fcw_offset;
    assign fcw_base      = running ? fcw_anchor : fcw;

    clock_gate anchor_gate (.clk(fs), .enable(!running), .gated_clk(anchor_clk));

    always_ff @(posedge anchor_clk or negedge rst_int_n)
        if (!rst_int_n)
            fcw_anchor <= '0;
        else if (!running)
            fcw_anchor <= fcw;

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            for (int k = 0; k < HISTORY; k++)
                point_history[k] <= '0;
        end else begin
            point_history[0] <= point_direct;
            for (int k = 1; k < HISTORY; k++)
                point_history[k] <= point_history[k - 1];
        end

    always_comb begin
        point_delayed[0] = point_direct;
        for (int k = 1; k <= HISTORY; k++)
            point_delayed[k] = point_history[k - 1];
    end

    // The per-cycle 1/P of an edge takes two cycles, so it starts from the same sample a cycle earlier,
    // itself registered from the sample before it.
    assign fcw_reference = 21'($signed({1'b0, fcw_base}) - point_delayed[SPREAD_REFERENCE_DELAY]);

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n)
            fcw_ahead <= '0;
        else
            fcw_ahead <= 21'($signed({1'b0, fcw_base}) - point_delayed[SPREAD_REFERENCE_DELAY - 2]);

    // TWO GAINS
    // Beyond half the depth the direct code continues from the knot with the lower half's gain, so the
    // code is piecewise linear and continuous. The loop's terms and the other direct terms keep the
    // upper half's gain. The knot moves only with the depth and the scale, so it is registered.
    assign scaled_depth = (33'(knot_high) << 9) + 33'(knot_low);
    assign excess       = (direct_en && spread_direct > spread_knot) ? spread_direct - spread_knot : 16'd0;
    assign gain_step    = $signed({1'b0, gain_lower}) - $signed({1'b0, gain});

    // CODE BASE
    // The code is linear in the phase error e below its limits:
    //     code = preset + G D + E - G I - G (alpha + rho) e
    // with G the gain, D the direct point, E the lower half's term and I the integrator before e. Only
    // the last term waits for e. The rest is formed over three registers: the direct point, its
    // products with the gains, and the base. G I is formed from the integrator two cycles old, so the
    // base takes off the integrator's increments since then, which are G rho e (and the gear change's
    // hand-over) of the last two errors.
    assign integrator_now = s3_running ? integrator : preset_integrator;

    // These registers leave reset with the module's reset, one fs edge before the code registers, and hold
    // no term but the preset until then, so the code registers take the preset base at their first edge.
    always_ff @(posedge fs or negedge rst_n)
        if (!rst_n) begin
            p1_direct   <= '0;
            p1_excess   <= '0;
            p2_direct   <= '0;
            p2_excess   <= '0;
            gi_low      <= '0;
            gi_high     <= '0;
            gi          <= '0;
            base        <= '0;
        end else begin
            p1_direct   <= (direct_en ? 22'(modulation) : 22'sd0) + fcw_offset;
            p1_excess   <= excess;
            p2_direct   <= 39'(p1_direct) * 39'($signed({1'b0, gain}));
            p2_excess   <= 34'($signed({1'b0, p1_excess})) * 34'(gain_step);
            gi_low      <= 28'(gain) * 28'(integrator_now[11:0]);
            gi_high     <= 29'($signed({1'b0, gain})) * 29'($signed(integrator_now[23:12]));
            gi          <= 33'(((41'(gi_high) <<< 12) + 41'($signed({1'b0, gi_low}))) >>> 8);
            // one sum at the products' 22 fraction bits, then 16
            base        <= 36'(($signed({17'd0, preset_code, 14'd0}) + 48'(p2_direct) + 48'(p2_excess)
                                - (48'(gi) <<< 6) - (48'(r_now) <<< 6) - (48'(r_before) <<< 6)) >>> 6);
        end

    // KNOT
    // The depth and the scale move at a register write and at the top of the profile, so the knot's bank
    // is clocked in the cycle after either moved, and the knot in the cycle after that. A bank at reset
    // holds the knot of a zero depth and scale, which its copies then hold too.
    assign knot_enable = depth != knot_depth || scale != knot_scale;

    clock_gate knot_gate (.clk(fs), .enable(knot_enable || knot_moved), .gated_clk(knot_clk));

    always_ff @(posedge fs or negedge rst_n)
        if (!rst_n)
            knot_moved <= 1'b0;
        else
            knot_moved <= knot_enable;

    always_ff @(posedge knot_clk or negedge rst_n)
        if (!rst_n) begin
            knot_depth  <= '0;
            knot_scale  <= '0;
            knot_low    <= '0;
            knot_high   <= '0;
            spread_knot <= '0;
        end else begin
            knot_depth  <= depth;
            knot_scale  <= scale;
            knot_low    <= 25'(depth) * 25'(scale[8:0]);
            knot_high   <= 24'(depth) * 24'(scale[16:9]);
            spread_knot <= scaled_depth[32:17];
        end

    // GAINS TIMES THE NORMALISATION GAIN
    // The gain's products with each gear's gains are registered, and the next cycle picks the gear of the
    // cycle after it, so the coefficients change with the loop filter's gear. The gain moves at the
    // calibration's updates and the gains at a LOOP write, so the products are clocked in the cycle after
    // either moved, and the coefficients in the cycle after the products or the gear moved. At reset both
    // banks hold the products of a zero gain, which are zero.
    // The coefficients start the code stage's and the integrator's paths, so they stay on fs, where the
    // gate's delay does not come off those paths, and load through an enable.
    assign product_enable     = gain != product_gain || track_gains != product_gains;
    assign coefficient_enable = product_moved || tracking_next != coefficient_tracking;

    clock_gate product_gate (.clk(fs), .enable(product_enable), .gated_clk(product_clk));

    always_ff @(posedge fs or negedge rst_n)
        if (!rst_n)
            product_moved <= 1'b0;
        else
            product_moved <= product_enable;

    always_ff @(posedge product_clk or negedge rst_n)
        if (!rst_n) begin
            product_gain     <= '0;
            product_gains    <= '0;
            alpha_track_10   <= '0;
            rho_track_10     <= '0;
            alpha_acquire_10 <= '0;
            rho_acquire_10   <= '0;
            alpha_track_22   <= '0;
            rho_track_22     <= '0;
            alpha_acquire_22 <= '0;
            rho_acquire_22   <= '0;
        end else begin
            product_gain     <= gain;
            product_gains    <= track_gains;
            alpha_track_10   <= 20'(gain_product(gain, track_gains[3:0], track_gains[7:4], 10));
            rho_track_10     <= 20'(gain_product(gain, track_gains[11:8], track_gains[15:12], 10));
            alpha_acquire_10 <= 20'(gain_product(gain, ALPHA_ACQUIRE_M, ALPHA_ACQUIRE_S, 10));
            rho_acquire_10   <= 20'(gain_product(gain, RHO_ACQUIRE_M, RHO_ACQUIRE_S, 10));
            alpha_track_22   <= 28'(gain_product(gain, track_gains[3:0], track_gains[7:4], 22));
            rho_track_22     <= 28'(gain_product(gain, track_gains[11:8], track_gains[15:12], 22));
            alpha_acquire_22 <= 28'(gain_product(gain, ALPHA_ACQUIRE_M, ALPHA_ACQUIRE_S, 22));
            rho_acquire_22   <= 28'(gain_product(gain, RHO_ACQUIRE_M, RHO_ACQUIRE_S, 22));
        end

    always_ff @(posedge fs or negedge rst_n)
        if (!rst_n) begin
            coefficient_tracking <= 1'b0;
            k_loop               <= '0;
            k_integral           <= '0;
            k_handover           <= '0;
        end else if (coefficient_enable) begin
            coefficient_tracking <= tracking_next;
            k_loop     <= tracking_next ? 14'((21'(alpha_track_10) + 21'(rho_track_10) + 21'd8) >> 4)
                                        : 14'((21'(alpha_acquire_10) + 21'(rho_acquire_10) + 21'd8) >> 4);
            k_integral <= tracking_next ? 24'(rho_track_22) : 24'(rho_acquire_22);
            k_handover <= 26'($signed({1'b0, alpha_acquire_22}) - $signed({1'b0, alpha_track_22}));
        end

    // INTEGRATOR INCREMENT
    // the hand-over's error is gated ahead of its product, so both products fall in one sum
    assign handover_error = handover_now ? error_step : 15'sd0;
    assign r_product = 43'($signed({1'b0, k_integral})) * 43'(error_step) + 43'(k_handover) * 43'(handover_error);

    always_ff @(posedge fs or negedge rst_int_n)
        if (!rst_int_n) begin
            r_now    <= '0;
            r_before <= '0;
        end else begin
            r_now    <= 25'(r_product >>> 16);
            r_before <= r_now;
        end

    // ===== STAGE 4: LOOP FILTER AND CODE =====
    loop_filter #(.ACQUIRE_CYCLES(ACQUISITION_CYCLES)) filter (
        .clk(fs), .rst_n(rst_int_n), .start(s3_start), .running(s3_running), .error(error_filter),
        .preset_integrator,
        .alpha_acquire_mantissa(ALPHA_ACQUIRE_M), .alpha_acquire_shift(ALPHA_ACQUIRE_S),
        .rho_acquire_mantissa(RHO_ACQUIRE_M), .rho_acquire_shift(RHO_ACQUIRE_S),
        .alpha_track_mantissa(track_gains[3:0]), .alpha_track_shift(track_gains[7:4]),
        .rho_track_mantissa(track_gains[11:8]), .rho_track_shift(track_gains[15:12]),
        .correction(), .integrator, .tracking, .tracking_next, .handover_now
    );

    // A larger code means a lower frequency, so the loop's terms are subtracted. The sigma-delta's residue
    // joins the same sum, so the code stage holds one product and one carry chain.
    assign code_sum   = 38'(base) - 38'(r_now) - 38'(error_code) * 38'($signed({1'b0, k_loop}))
                      + (38'(residue) <<< 8) + 38'sd128;
    assign code_total = 30'(code_sum >>> 8);
    assign code_wide  = code_total - 30'(residue);
    assign code_next  = (code_wide < 0) ? 17'd0
                      : (code_wide > 30'sd65536) ? 17'd65536 : 17'(code_wide);

    // CODE REGISTERS
    sigma_delta modulator (
        .clk(fs), .rst_n(rst_early_n), .total(code_total), .residue, .therm(therm_registered), .sub(sub_registered),
        .applied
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
