// Switching activity of the PLL logic in lock with the spread on, through its ports alone, for RTL or netlist.
`timescale 1ps/1fs

module activity_tb;
    import model_parameters::*;

    // SETTINGS
    real   f_ref, window_delay, limit, fcw_value;
    int    periods, lock_seen, lock_lost;
    string vcd_path;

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
    logic        lock, cal_fail, clk_en;
    logic        ckv, ckr;

    pll_top top (
        .fref, .fs, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .q, .count,
        .bias_fast, .dco_en, .band, .therm, .sub, .dither, .lock, .cal_fail, .clk_en
    );

    dco_model #(.EDGES(0)) dco (.band, .therm, .sub, .ckv);
    tdc_model #(.PHASE_SAMPLED(1)) tdc (.ckv, .fs, .dither, .q);
    counter_model #(.PHASE_SAMPLED(1)) counter (.ckv, .fs, .count, .ckr);

    initial begin
        f_ref        = parameter_value("f_ref", 50.0e6);
        window_delay = parameter_value("window_delay", 4.0e-9);
        limit        = parameter_value("cold_start_limit", 100.0e-6);
        fcw_value    = parameter_value("fcw", 20.0);
        periods      = int'(parameter_value("activity_periods", 512));
        void'(parameter_value("preset_band", 16));
        void'(parameter_value("preset_code", 128));
        #0;
        check_names();
        if (fcw_value != 20.0)
            $fatal(1, "activity_tb: only the reset FCW of 20 is run, not %g", fcw_value);
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "activity_tb: no +vcd=FILE");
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
    end

    always @(posedge dco_en)
        if (!dco.started)
            dco.start(0.0);

    // LOCK, SPREAD ON, DUMP
    initial begin
        lock_seen = 0;
        lock_lost = 0;
        wait (rst_n);
        fork
            @(posedge lock) lock_seen = 1;
            #((limit + 100.0e-9) * 1e12);
        join_any
        disable fork;
        $display("activity_locked = %0d", lock_seen);
        if (lock_seen) begin
            @(negedge fref);
            reg_addr = 4'd0;
            reg_wdata = 16'hf;
            reg_we = 1'b1;
            @(negedge fref);
            reg_we = 1'b0;
            $dumpfile(vcd_path);
            $dumpvars(0, top);
            fork
                @(negedge lock) lock_lost = 1;
                #(periods / f_ref * 1e12);
            join_any
            disable fork;
            // no $dumpoff, which would write every signal as x at the window's end
            $dumpflush;
            $display("activity_lock_lost = %0d", lock_lost);
            $display("activity_periods = %0d", periods);
        end
        $finish;
    end

endmodule
