// Cold start of the whole PLL logic from reset to lock around the DCO, TDC and counter models.
`timescale 1ps/1fs

module cold_start_tb;
    import model_parameters::*;

    // SETTINGS
    real f_ref, window_delay, limit, hold_time, release_time, lock_time, fcw_value;
    int  lock_seen, lock_lost, states_seen, background_periods, spread_lock_lost;

    // LOGIC PORTS
    logic        fref, fs, rst_n;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    logic        reg_we;
    logic [47:0] q;
    logic [4:0]  count;
    logic        bias_fast, dco_en;
    logic [4:0]  band;
    logic [15:0] therm;
    logic [3:0]  sub;
    logic [3:0]  dither;
    logic        lock, cal_fail;
    logic        ckv, ckr;

    pll_top top (
        .fref, .fs, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .q, .count,
        .bias_fast, .dco_en, .band, .therm, .sub, .dither, .lock, .cal_fail
    );

    dco_model #(.EDGES(0)) dco (.band, .therm, .sub, .ckv);
    tdc_model #(.PHASE_SAMPLED(1)) tdc (.ckv, .fs, .dither, .q);
    counter_model #(.PHASE_SAMPLED(1)) counter (.ckv, .fs, .count, .ckr);

    initial begin
        f_ref        = parameter_value("f_ref", 50.0e6);
        window_delay = parameter_value("window_delay", 4.0e-9);
        limit        = parameter_value("cold_start_limit", 100.0e-6);
        hold_time    = parameter_value("hold_time", 10.0e-6);
        fcw_value    = parameter_value("fcw", 20.0);
        background_periods = int'(parameter_value("background_periods", 0));
        // the loop bench's other names are read and ignored, so one parameter file serves both
        void'(parameter_value("preset_band", 16));
        void'(parameter_value("preset_code", 128));
        #0;
        check_names();
        if (fcw_value != 20.0)
            $fatal(1, "cold_start_tb: only the reset FCW of 20 is run, not %g", fcw_value);
    end

    // REFERENCE, SAMPLING CLOCK AND RESET
    initial begin
        fref = 1'b0;
        #1;
        forever begin
            fref = 1'b1;
            #(0.5e12 / f_ref);
            fref = 1'b0;
            #(0.5e12 / f_ref);
        end
    end

    always @(fref)
        fs <= #(window_delay * 1e12) fref;

    initial begin
        rst_n = 1'b0;
        reg_addr = 4'd7;
        reg_wdata = '0;
        reg_we = 1'b0;
        #(100.0e-9 * 1e12);
        rst_n = 1'b1;
        release_time = $realtime * 1e-12;
    end

    // DCO ENABLE
    always @(posedge dco_en)
        if (!dco.started)
            dco.start(0.0);

    // SEQUENCE RECORD
    initial states_seen = 0;
    always @(posedge fref)
        if (rst_n)
            states_seen |= 1 << top.state;

    // LOCK AND FIGURES
    initial begin
        lock_seen = 0;
        lock_lost = 0;
        wait (rst_n);
        fork
            @(posedge lock) lock_seen = 1;
            #((limit + 100.0e-9) * 1e12);
        join_any
        disable fork;
        lock_time = $realtime * 1e-12;
        $display("cold_start_locked = %0d", lock_seen);
        $display("cold_start_states = %0d", states_seen);
        $display("cold_start_cal_fail = %0d", cal_fail);
        if (lock_seen) begin
            $display("cold_start_us = %.4f", (lock_time - release_time) * 1e6);
            fork
                @(negedge lock) lock_lost = 1;
                #(hold_time * 1e12);
            join_any
            disable fork;
            $display("cold_start_lock_lost = %0d", lock_lost);
            $display("cold_start_band = %0d", band);
            reg_addr = 4'd7;
            #1;
            $display("cold_start_gain = %.6f", real'(reg_rdata) / 64.0);

            // BACKGROUND CALIBRATION
            // The spread is turned on, and the background LMS trains each half's gain on its slope.
            if (background_periods > 0) begin
                @(negedge fref);
                reg_addr = 4'd0;
                reg_wdata = 16'hf;
                reg_we = 1'b1;
                @(negedge fref);
                reg_we = 1'b0;
                spread_lock_lost = 0;
                fork
                    @(negedge lock) spread_lock_lost = 1;
                    #(background_periods * 512.0 / f_ref * 1e12);
                join_any
                disable fork;
                $display("background_lock_lost = %0d", spread_lock_lost);
                $display("background_gain = %.6f", real'(top.gain) / 64.0);
                $display("background_gain_lower = %.6f", real'(top.gain_lower) / 64.0);
            end
        end
        $finish;
    end

endmodule
