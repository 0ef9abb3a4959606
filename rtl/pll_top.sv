// Top of the PLL logic: the register port on fref around the sequencer and loop datapath on fs.
module pll_top (
    input  logic        fref,
    input  logic        fs,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic [47:0] q,
    input  logic [4:0]  count,
    output logic        bias_fast,
    output logic        dco_en,
    output logic [4:0]  band,
    output logic [15:0] therm,
    output logic [3:0]  sub,
    output logic [3:0]  dither,
    output logic        lock,
    output logic        cal_fail,
    output logic        clk_en
);

    localparam logic [16:0] MID_CODE          = 17'd128 << 8;
    localparam logic [11:0] PRESET_PERIOD     = 12'd1600;    // 25 stages
    localparam logic [15:0] PRESET_RECIPROCAL = 16'd10486;
    localparam logic [15:0] TRACK_GAINS       = 16'hDD7F;    // the LOOP register's reset value, the same as the register block's
    localparam int          CHECK_DIGIT       = 2;           // band check multiplier bits a cycle
    localparam int          RAIL_LOW          = 2048;        // 8 LSB from either rail
    localparam int          RAIL_HIGH         = 63488;

    // fref domain
    logic [1:0]         reference_sync;
    logic               rst_reference_n;
    logic               enable, spread_en, direct_en, calibrate_en;
    logic [20:0]        fcw;
    logic               fcw_write;
    logic signed [21:0] fcw_step;
    logic               fcw_refused;
    logic [15:0]        spread_depth;
    logic [15:0]        track_gains;
    logic               band_override;
    logic [4:0]         override_band;
    logic [3:0]         state_reference;
    logic [4:0]         band_reference;
    logic [15:0]        gain_reference;
    logic               write_seen;          // the register port took a write at this fref edge

    // fs domain
    logic [1:0]         sample_sync;
    logic               rst_sample_n;
    logic               enable_fs, direct_fs, spread_fs, calibrate_fs, override_fs;
    logic               write_fs, refused_fs;
    logic signed [21:0] step_fs;
    logic [4:0]         override_band_fs;
    logic [20:0]        fcw_fs;
    logic [15:0]        depth_fs;
    logic [15:0]        gains_fs;
    logic [3:0]         state;
    logic               search, seed, loop_run, train, detect, spread_run, cal_fail_sample;
    logic               lock_sample, lock_seen;
    logic               cross_clk, check_clk;
    logic [4:0]         band_sample;
    logic [16:0]        check_code;
    logic               product_done, check_ready, check_done, band_needed;
    logic signed [38:0] code_shift;
    logic signed [25:0] predicted_code;
    logic [16:0]        spread_scale;
    logic               core_rst_n;
    logic [4:0]         search_band;
    logic [8:0]         search_code, seed_code;
    logic [16:0]        preset_code;
    logic [4:0]         loop_band;
    logic               search_done, search_fail, seed_done, train_done;
    logic [15:0]        gain, gain_lower;
    logic signed [15:0] training;
    logic               locked, near_rail;

    logic signed [14:0] phase_error;
    logic [16:0]        fine_code;
    logic [15:0]        spread, spread_knot, reciprocal;
    logic               running;
    logic               period_ready;

    // RESET SYNCHRONIZERS
    always_ff @(posedge fref or negedge rst_n)
        if (!rst_n)
            reference_sync <= '0;
        else
            reference_sync <= {reference_sync[0], 1'b1};

    always_ff @(posedge fs or negedge rst_n)
        if (!rst_n)
            sample_sync <= '0;
        else
            sample_sync <= {sample_sync[0], 1'b1};

    assign rst_reference_n = reference_sync[1];
    assign rst_sample_n    = sample_sync[1];

    // REGISTER PORT
    registers register_port (
        .clk(fref), .rst_n(rst_reference_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
        .rdata(reg_rdata), .enable, .spread_en, .direct_en, .calibrate_en, .fcw, .fcw_write, .fcw_step,
        .fcw_refused, .spread_depth, .track_gains, .band_override, .override_band,
        .lock, .cal_fail, .state(state_reference), .band(band_reference), .gain(gain_reference)
    );

    // CROSSING TO FS
    // fs is fref delayed by the window delay, so these flops take their inputs straight from fref
    // flops with no logic between, and the crossing is timed as a related-clock path. The one-cycle
    // write strobe needs no handshake, because both clocks run at one rate and every fref pulse is
    // therefore caught by exactly one fs edge, the window delay after it. The register words move only at
    // a write, so their copies are clocked at the fs edge after each write, whose gate takes a flop set by
    // the write, again with no logic between.
    always_ff @(posedge fref or negedge rst_reference_n)
        if (!rst_reference_n)
            write_seen <= 1'b0;
        else
            write_seen <= reg_we;

    always_ff @(posedge fs or negedge rst_sample_n)
        if (!rst_sample_n)
            write_fs <= 1'b0;
        else
            write_fs <= fcw_write;

    clock_gate cross_gate (.clk(fs), .enable(write_seen), .gated_clk(cross_clk));

    always_ff @(posedge cross_clk or negedge rst_sample_n) begin
        if (!rst_sample_n) begin
            enable_fs        <= 1'b1;
            direct_fs        <= 1'b1;
            spread_fs        <= 1'b0;
            calibrate_fs     <= 1'b1;
            step_fs          <= '0;
            refused_fs       <= 1'b0;
            override_fs      <= 1'b0;
            override_band_fs <= 5'd16;
            fcw_fs           <= 21'd20 << 16;
            depth_fs         <= 16'd50;
            gains_fs         <= TRACK_GAINS;
        end else begin
            enable_fs        <= enable;
            direct_fs        <= direct_en;
            spread_fs        <= spread_en;
            calibrate_fs     <= calibrate_en;
            step_fs          <= fcw_step;
            refused_fs       <= fcw_refused;
            override_fs      <= band_override;
            override_band_fs <= override_band;
            fcw_fs           <= fcw;
            depth_fs         <= spread_depth;
            gains_fs         <= track_gains;
        end
    end

    // BAND CHECK
    // A commit that would take the fine code within 8 LSB of a rail needs another band. The code
    // moves by the FCW step times the gain, and down for a higher FCW. The code is taken at the
    // write, before the new word reaches it, and the product takes 11 cycles, during which the
    // sequencer holds its decision.
    serial_multiplier #(.MULTIPLICAND_WIDTH(17), .MULTIPLIER_WIDTH(22), .DIGIT(CHECK_DIGIT)) check_multiplier (
        .clk(fs), .rst_n(rst_sample_n), .start(write_fs), .multiplicand($signed({1'b0, gain})),
        .multiplier(step_fs), .busy(), .done(product_done), .product(code_shift)
    );

    clock_gate check_gate (.clk(fs), .enable(write_fs || product_done), .gated_clk(check_clk));

    always_ff @(posedge check_clk or negedge rst_sample_n)
        if (!rst_sample_n) begin
            check_code     <= '0;
            predicted_code <= '0;
        end else begin
            if (write_fs)
                check_code <= fine_code;
            if (product_done)
                predicted_code <= $signed({9'd0, check_code}) - 26'(code_shift >>> 14);
        end

    always_ff @(posedge fs or negedge rst_sample_n) begin
        if (!rst_sample_n) begin
            check_ready    <= 1'b0;
            check_done     <= 1'b0;
            band_needed    <= 1'b0;
        end else begin
            check_ready <= product_done && !write_fs;
            check_done  <= check_ready && !write_fs;
            band_needed <= (predicted_code < RAIL_LOW) || (predicted_code > RAIL_HIGH);
        end
    end

    // SEQUENCE
    // The sequencer takes the lock a cycle after the fref output has it, so clk_en never rises
    // ahead of lock on the pins.
    sequencer control (
        .clk(fs), .rst_n(rst_sample_n), .enable(enable_fs), .spread_en(spread_fs), .direct_en(direct_fs),
        .calibrate_en(calibrate_fs), .search_done, .search_fail, .seed_done, .train_done, .near_rail,
        .fcw_write(write_fs), .check_done, .band_needed, .fcw_refused(refused_fs), .period_ready, .lock(lock_seen), .state,
        .bias_fast, .dco_en, .search, .seed, .loop_run, .train, .detect, .spread_run, .cal_fail(cal_fail_sample),
        .clk_en
    );

    // The band pins come through the core's reset multiplexer, so they are registered before they cross.
    always_ff @(posedge fs or negedge rst_sample_n)
        if (!rst_sample_n) begin
            lock_sample <= 1'b0;
            lock_seen   <= 1'b0;
            band_sample <= 5'd0;
        end else begin
            lock_sample <= locked && detect && !cal_fail_sample;
            lock_seen   <= lock_sample;
            band_sample <= band;
        end

    // CROSSING TO FREF
    // Status for the pins and the register port, from fs flops straight into fref flops.
    always_ff @(posedge fref or negedge rst_reference_n)
        if (!rst_reference_n) begin
            lock            <= 1'b0;
            cal_fail        <= 1'b0;
            state_reference <= 4'd0;
            band_reference  <= 5'd0;
            gain_reference  <= 16'd0;
        end else begin
            lock            <= lock_sample;
            cal_fail        <= cal_fail_sample;
            state_reference <= state;
            band_reference  <= band_sample;
            gain_reference  <= gain;
        end

    // BAND SEARCH AND GAIN
    band_search searcher (
        .clk(fs), .rst_n(rst_sample_n), .run(search), .fcw(fcw_fs), .spread_depth(depth_fs),
        .override(override_fs), .override_band(override_band_fs), .count,
        .band(search_band), .code(search_code), .done(search_done), .fail(search_fail)
    );

    // The phase error follows a training level or a spread sample by 8 cycles (the direct point's four
    // registers and the loop's four stages), against 2 in a loop of one cycle.
    gain_calibration #(.PHASE_DELAY(6)) calibrator (
        .clk(fs), .rst_n(rst_sample_n), .seed, .train,
        .background(spread_run && calibrate_fs), .spread_en(spread_fs), .direct_en(direct_fs),
        .count, .phase_error, .spread, .spread_knot, .code(seed_code), .seed_done, .train_done, .gain, .gain_lower,
        .seed_gain(),
        .training
    );

    lock_detector detector (
        .clk(fs), .rst_n(rst_sample_n), .enable(detect && running), .phase_error, .reciprocal,
        .fine_code, .lock(locked), .near_rail
    );

    // LOOP
    // The datapath is held in reset outside the closed-loop states and then shows its preset
    // band and code on the DCO, which is how the search and the seed drive it. A band override
    // also reaches the running loop, whose band register follows the preset every cycle. The TDC
    // period is measured through those states, and the preset period serves only before any block.
    assign core_rst_n   = rst_n && loop_run;
    assign loop_band    = (override_fs && loop_run) ? override_band_fs : search_band;
    assign preset_code  = loop_run ? MID_CODE : seed ? {seed_code, 8'd0} : {search_code, 8'd0};
    assign spread_scale = (depth_fs >= 16'd50) ? 17'd65536 : 17'(depth_fs * 16'd1311);

    pll_core core (
        .fs, .rst_n(core_rst_n), .measure_rst_n(rst_n), .q, .count, .fcw(fcw_fs), .preset_band(loop_band), .preset_code,
        .preset_integrator(24'sd0), .gain, .gain_lower, .preset_period(PRESET_PERIOD), .preset_reciprocal(PRESET_RECIPROCAL),
        .spread_en(spread_run), .direct_en(direct_fs), .spread_scale, .training, .track_gains(gains_fs),
        .band, .therm, .sub, .phase_error, .eps(), .period(), .integrator(), .fine_code, .spread, .reciprocal,
        .spread_knot, .dither, .period_ready, .running, .tracking()
    );

endmodule
