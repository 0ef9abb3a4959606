// Closed-loop testbench of the loop logic around the DCO, TDC and counter models.
`timescale 1ps/1fs

module loop_tb #(
    parameter int SPREAD_DELAY = 4,
    parameter bit PHASE_SAMPLED = 0,    // TDC and counter read the DCO phase, no ckv edges
    parameter int ACQUISITION_CYCLES = 32   // 0 starts in the tracking gear
);
    import model_parameters::*;
    import loop_figures::*;

    // SETTINGS
    real fcw_value, f_ref, preset_code_value, preset_integrator_value, gain_error, gain_lower_error, start_error;
    real start_offset;      // stages, where the first phase lies from the middle of its TDC step
    real first_delay;       // s, the start cycle's sample taken this much later than the others
    real tdc_step, tdc_offset, period_stages, gain_true, f_target, step_ui, preset_period_stages;
    int  preset_band_value, spread_on, direct_on, cycles, settle_periods, measure_periods;
    int  offset_steps, ideal_fraction, offset_step_cycle, offset_step_spacing, dither_on, one_edge;
    int  release_cycles;    // cycles the loop is held at the preset while the period is measured
    real offset_step_ui;
    string log_name;
    integer log_file;

    // LOGIC PORTS
    logic               fs, rst_n, measure_rst_n;
    logic [47:0]        q;
    logic [4:0]         count;
    logic [20:0]        fcw;
    logic [4:0]         preset_band;
    logic [16:0]        preset_code;
    logic signed [23:0] preset_integrator;
    logic [15:0]        gain, gain_lower;
    logic [3:0]         dither_code;
    logic [11:0]        preset_period;
    logic [15:0]        preset_reciprocal;
    logic               spread_en, direct_en;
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

    // DCO CONTROLS
    // The bench holds the preset on the DCO until the logic drives it, so the start phase
    // does not depend on the reset code.
    logic               hold;
    logic [4:0]         dco_band;
    logic [15:0]        dco_therm, preset_therm;
    logic [3:0]         dco_sub;
    logic               ckv, ckr;

    assign dco_band  = hold ? preset_band : band;
    assign dco_therm = hold ? preset_therm : therm;
    assign dco_sub   = hold ? preset_code[11:8] : sub;

    always_comb
        for (int k = 0; k < 16; k++)
            preset_therm[k] = (preset_code[16:12] > 5'(k));

    pll_core #(.SPREAD_REFERENCE_DELAY(SPREAD_DELAY), .ACQUISITION_CYCLES(ACQUISITION_CYCLES)) core (
        .fs, .rst_n, .measure_rst_n, .q, .count, .fcw, .preset_band, .preset_code, .preset_integrator, .gain, .gain_lower,
        .preset_period, .preset_reciprocal, .spread_en, .direct_en,
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hDD7F),
        .band, .therm, .sub, .phase_error, .eps, .period, .integrator, .fine_code, .spread, .running,
        .spread_knot(), .dither(dither_code)
    );

    dco_model #(.EDGES(!PHASE_SAMPLED)) dco (.band(dco_band), .therm(dco_therm), .sub(dco_sub), .ckv);
    tdc_model #(.PHASE_SAMPLED(PHASE_SAMPLED)) tdc (.ckv, .fs, .dither(dither_code), .q);
    counter_model #(.PHASE_SAMPLED(PHASE_SAMPLED)) counter (.ckv, .fs, .count, .ckr);

    // RESULTS
    // The phase error register holds the error of the edge sampled PHASE_LAG records before the current
    // one, and the fraction register that of the edge EPS_LAG fs edges before the current one.
    localparam int PHASE_LAG = 3;
    localparam int EPS_LAG   = 2;

    real    true_error [0:32767];
    real    raw_error [0:32767];
    real    logic_error [0:32767];
    real    exact_fraction [0:EPS_LAG];
    real    edge_phase [0:32767];
    real    edge_time [0:32767];
    int     cycle;
    real    last_sample_time;
    real    reference_phase;
    real    phase_offset;
    real    ramp;

    function automatic real wrap(input real value);
        real wrapped;
        wrapped = value - 32.0 * $floor(value / 32.0);
        return (wrapped >= 16.0) ? wrapped - 32.0 : wrapped;
    endfunction

    // SETUP
    initial begin
        if (!$value$plusargs("log=%s", log_name))
            log_name = "model_loop_log.txt";

        fcw_value               = parameter_value("fcw", 20.0);
        f_ref                   = parameter_value("f_ref", 50.0e6);
        preset_band_value       = int'(parameter_value("preset_band", 16));
        preset_code_value       = parameter_value("preset_code", 128.0);
        preset_integrator_value = parameter_value("preset_integrator", 0.0);
        gain_error              = parameter_value("gain_error", 0.0);
        gain_lower_error        = parameter_value("gain_lower_error", gain_error);
        start_error             = parameter_value("start_error", 0.4);
        start_offset            = parameter_value("start_offset_stages", 0.0);
        first_delay             = parameter_value("first_sample_delay", 0.0);
        if (start_offset <= -0.5 || start_offset >= 0.5)
            $fatal(1, "loop_tb: start_offset_stages %f lies outside the TDC step", start_offset);
        spread_on               = int'(parameter_value("spread_en", 0));
        direct_on               = int'(parameter_value("direct_en", 1));
        cycles                  = int'(parameter_value("cycles", 60));
        settle_periods          = int'(parameter_value("settle_periods", 2));
        measure_periods         = int'(parameter_value("measure_periods", 16));
        offset_steps            = int'(parameter_value("tdc_offset_steps", 1));
        ideal_fraction          = int'(parameter_value("ideal_fraction", 0));
        dither_on               = int'(parameter_value("tdc_dither", 1));
        one_edge                = int'(parameter_value("one_edge", 0));
        offset_step_cycle       = int'(parameter_value("offset_step_cycle", 0));
        offset_step_ui          = parameter_value("offset_step_ui", 0.0);
        offset_step_spacing     = int'(parameter_value("offset_step_spacing", 0));
        preset_period_stages    = parameter_value("preset_period_stages", 25.0);
        release_cycles          = int'(parameter_value("release_cycles", 100));
        #0;
        tdc_step   = tdc.step;
        tdc_offset = tdc.offset;
        check_names();

        // cases with the newest edge alone keep the detector off its every-edge mean
        if (one_edge != 0)
            force core.fraction.every_usable = 1'b0;

        // cases without the dither hold the logic's code at zero
        if (dither_on == 0) begin
            force core.sampling_dither.code = 4'd0;
            force core.sampling_dither.current = 4'd0;
        end

        if (spread_on != 0)
            cycles = (settle_periods + measure_periods) * 512;
        if (cycles > 32000 || cycles < 60)
            $fatal(1, "loop_tb: %0d cycles is outside 60 to 32000", cycles);

        f_target      = fcw_value * f_ref;
        step_ui       = tdc_step * f_target;
        period_stages = 1.0 / step_ui;
        gain_true     = f_ref / (dco.band_frequency[preset_band_value] * dco.fine_lsb / dco.f_center);

        fcw               = 21'($rtoi(fcw_value * 65536.0 + 0.5));
        preset_band       = 5'(preset_band_value);
        preset_code       = 17'($rtoi(preset_code_value * 256.0 + 0.5));
        preset_integrator = 24'($rtoi(preset_integrator_value * 262144.0));
        gain              = 16'($rtoi(gain_true * (1.0 + gain_error) * 64.0 + 0.5));
        gain_lower        = 16'($rtoi(gain_true * (1.0 + gain_lower_error) * 64.0 + 0.5));
        // The preset defaults to pll_top's, which the measured period replaces before the loop starts. A run
        // that stands in for a transistor run starts the loop at once on that run's preset, and 0 presets
        // the exact period of the fitted chain.
        if (preset_period_stages <= 0.0)
            preset_period_stages = period_stages;
        if (release_cycles < 0 || release_cycles > 1000)
            $fatal(1, "loop_tb: release_cycles %0d is outside 0 to 1000", release_cycles);
        preset_period     = 12'($rtoi(preset_period_stages * 64.0 + 0.5));
        preset_reciprocal = 16'($rtoi(16777216.0 / preset_period + 0.5));
        spread_en         = (spread_on != 0);
        direct_en         = (direct_on != 0);
        log_file          = $fopen(log_name, "w");
        $fdisplay(log_file, "# time_s error_ui true_error_ui code frequency_hz eps count period_stages");
    end

    // REFERENCE AND RESET
    real t_period;
    int  edge_index;
    initial begin
        fs = 1'b0;
        rst_n = 1'b0;
        measure_rst_n = 1'b0;
        hold = 1'b1;
        edge_index = 0;
        #1;
        t_period = 1.0 / f_ref;

        // Start phase: a rising edge 2.5 stages or more before the first sample of the start cycle,
        // so the first error is start_error or a little above. The edge lies start_offset from the
        // middle of its step, which the logic reads, so a run can start where another run's phase sat.
        begin
            real t_sample, tau, phase;
            int  stages;
            t_sample = 10.0e-9 + (2.0 + release_cycles) * t_period;
            stages = int'($floor((0.5 - start_error) / step_ui));
            tau = (stages + 0.5 + start_offset) * tdc_step;
            phase = 100.0 - (t_sample + first_delay - tdc_offset - tau) * dco.frequency_of(preset_band, preset_therm, preset_code[11:8]);
            dco.start(phase);
        end

        fork
            forever begin
                #(10.0e-9 * 1e12 - 1.0);
                forever begin
                    fs = 1'b1;
                    #(t_period * 0.5e12);
                    fs = 1'b0;
                    #(t_period * 0.5e12);
                end
            end
            begin
                #(25.0e-9 * 1e12 - 1.0);
                measure_rst_n = 1'b1;
                #(release_cycles * t_period * 1e12);
                if (release_cycles > 0 && core.period_ready !== 1'b1)
                    $fatal(1, "loop_tb: the loop starts %0d cycles after reset without a measured period", release_cycles);
                $display("release_period_stages = %.6f", real'(core.period) / 64.0);
                rst_n = 1'b1;
            end
        join_none
    end

    // Hold released just after the edge that loads the preset into the code registers, which also
    // takes the start cycle's sample, with its own delay where a run's first sample came early or late.
    always @(posedge fs) begin
        edge_index++;
        if (edge_index == release_cycles + 2)
            #1 tdc.extra_delay = -first_delay;
        if (edge_index == release_cycles + 3) begin
            #1 hold = 1'b0;
            tdc.extra_delay = 0.0;
        end
    end

    // IDEAL FRACTION
    // For sweeps that must not see TDC quantisation, eps is overridden with the exact fraction of
    // the DCO phase at the TDC sampling point, once the TDC outputs of this edge have settled.
    // The sampling point carries this edge's dither delay, which the logic takes out again.
    // ideal_fraction 2 keeps the quantiser of a uniform chain, with the exact period behind it,
    // to tell the quantiser from the normaliser.
    always @(posedge fs) begin
        real exact, since;
        if (ideal_fraction != 0) begin
            exact = dco.phase_at($realtime * 1e-12 - tdc_offset - tdc.offset_shift + tdc.dither_delay[dither_code]);
            if (ideal_fraction == 2) begin
                since = (exact - $floor(exact)) / dco.frequency;
                exact = ($floor(since / tdc_step) + 0.5) * tdc_step * dco.frequency;
            end
            for (int k = EPS_LAG; k > 0; k--)
                exact_fraction[k] = exact_fraction[k - 1];
            exact_fraction[0] = exact;
            // the fraction register then holds the edge EPS_LAG edges back, which the detector reads
            #5000;
            force core.eps = 10'($rtoi((exact_fraction[EPS_LAG] - $floor(exact_fraction[EPS_LAG])) * 1024.0));
        end
    end

    // CYCLE RECORD
    initial cycle = 0;

    always @(posedge fs) begin
        real now_s, sample_phase;
        now_s = $realtime * 1e-12;
        if (running || core.start) begin
            reference_phase = core.start ? real'(count) + 0.5 : real'(core.reference) / 65536.0;
            sample_phase = dco.phase_at(last_sample_time - tdc_offset - tdc.offset_shift) + 1.0;
            raw_error[cycle] = reference_phase - sample_phase;
            // the logic's error of this record's edge arrives PHASE_LAG records later
            if (cycle >= PHASE_LAG)
                logic_error[cycle - PHASE_LAG] = real'(phase_error) / 1024.0;
            // true error aligned to the logic's first error, so it stays clear of the wrap
            if (cycle == PHASE_LAG) begin
                phase_offset = wrap(raw_error[0]) - logic_error[0];
                for (int n = 0; n < PHASE_LAG; n++)
                    true_error[n] = wrap(raw_error[n] - phase_offset);
            end
            if (cycle >= PHASE_LAG)
                true_error[cycle] = wrap(raw_error[cycle] - phase_offset);
            edge_phase[cycle]  = dco.phase_at(now_s);
            edge_time[cycle]   = now_s;
            if (cycle >= PHASE_LAG)
                $fdisplay(log_file, "%.12e %.6f %.6f %.4f %.1f %.6f %0d %.4f", edge_time[cycle - PHASE_LAG],
                          logic_error[cycle - PHASE_LAG], true_error[cycle - PHASE_LAG], real'(core.code_next) / 256.0,
                          dco.frequency, real'(eps) / 1024.0, count, real'(period) / 64.0);
            cycle++;

            // TDC offset steps, up and down in turn, whose responses give the closed-loop transfer function
            if (offset_step_cycle > 0 && cycle >= offset_step_cycle) begin
                if (cycle == offset_step_cycle)
                    tdc.offset_shift = offset_step_ui / f_target;
                else if (offset_step_spacing > 0 && (cycle - offset_step_cycle) % offset_step_spacing == 0)
                    tdc.offset_shift = (tdc.offset_shift > 0.0) ? 0.0 : offset_step_ui / f_target;
            end

            // TDC offset moves by 1/16 of a stage over each measured profile period, up for 16
            // periods and down for the next 16. It is ramped rather than stepped, because a step
            // is a phase step to the loop and its transient would repeat at the same profile
            // position in every period.
            if (spread_on != 0 && offset_steps != 0) begin
                ramp = real'(cycle - settle_periods * 512) / (16.0 * 512.0);
                ramp = (ramp < 0.0) ? 0.0 : ramp - 2.0 * $floor(ramp / 2.0);
                tdc.offset_shift = ((ramp > 1.0) ? 1.5 - ramp : ramp - 0.5) * tdc_step;
            end

            if (cycle >= cycles + PHASE_LAG) begin
                report();
                $fclose(log_file);
                $finish;
            end
        end
        last_sample_time = now_s;
    end

    // FIGURES
    task automatic report();
        int  first, last;
        real rms, worst, raw_peak, average;

        $display("start_error_ui = %.4f", logic_error[0]);
        $display("gain_lsb = %.4f", gain / 64.0);
        $display("cycles = %0d", cycles);

        // lock window, the 16 cycles from 0.8 to 1.12 us after the first loop cycle
        first = 40;
        last = 56;
        $display("freq_error_ppm = %.2f", frequency_error_ppm(edge_phase[first], edge_phase[last],
                 edge_time[first], edge_time[last], f_target));
        for (int n = 0; n < cycles; n++)
            store(n, logic_error[n]);
        $display("phase_error_steps = %.3f", peak(first + 1, last) / step_ui);
        average = 0.0;
        for (int n = first + 1; n <= last; n++)
            average += true_error[n] / (last - first);
        for (int n = 0; n < cycles; n++)
            store(n, true_error[n] - average);
        $display("true_phase_error_steps = %.3f", peak(first + 1, last) / step_ui);

        // spread figures from the true phase error averaged over the profile periods
        if (spread_on != 0) begin
            for (int n = 0; n < cycles; n++)
                store(n, true_error[n]);
            worst = profile_figure(settle_periods * 512, measure_periods, 1'b0);
            rms = profile_figure(settle_periods * 512, measure_periods, 1'b1);
            average = 0.0;
            for (int n = settle_periods * 512; n < cycles; n++)
                average += true_error[n] / (cycles - settle_periods * 512);
            for (int n = 0; n < cycles; n++)
                store(n, true_error[n] - average);
            raw_peak = peak(settle_periods * 512, cycles - 1);
            $display("spread_error_ps = %.3f", worst / f_target * 1e12);
            $display("spread_rms_ps = %.3f", rms / f_target * 1e12);
            $display("spread_peak_ps = %.3f", raw_peak / f_target * 1e12);
            $display("spread_periods = %0d", measure_periods);
        end
    endtask

endmodule
