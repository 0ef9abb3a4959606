// Closed-loop cases of pll_top around the DCO, TDC and counter models.
`timescale 1ps/1fs

module system_tb #(
    parameter bit PHASE_SAMPLED = 1     // TDC and counter read the DCO phase, 0 for ckv edges
);
    import model_parameters::*;

    // REGISTERS
    localparam logic [3:0]  CONTROL      = 4'd0;
    localparam logic [3:0]  FCW_FRACTION = 4'd1;
    localparam logic [3:0]  FCW_INTEGER  = 4'd2;
    localparam logic [3:0]  LOOP         = 4'd4;
    localparam logic [3:0]  STATUS       = 4'd5;
    localparam logic [3:0]  BAND         = 4'd6;
    localparam logic [3:0]  GAIN         = 4'd7;
    localparam logic [15:0] SPREAD_ON    = 16'b1111;
    localparam logic [15:0] SPREAD_OFF   = 16'b1101;
    localparam logic [15:0] OVERRIDE     = 16'h0100;
    localparam logic [15:0] TRACK_GAINS  = 16'hdd7f;   // rho 13/8192, alpha 15/128

    // SEQUENCER STATES
    localparam int STATE_START     = 2;
    localparam int STATE_SEARCH    = 3;
    localparam int STATE_ACQUIRE   = 5;
    localparam int STATE_CALIBRATE = 6;
    localparam int STATE_TRACK     = 7;
    localparam int STATE_SPREAD    = 8;
    localparam int STATE_FAIL      = 9;

    // TIMING AND LIMITS
    localparam real REFERENCE_PERIOD = 20.0e-9;   // s
    localparam real WINDOW_DELAY     = 3.0e-9;    // s, fref to fs
    localparam real LOCK_LIMIT       = 50.0e-6;   // s, cold start allowance
    localparam int  SPREAD_PERIOD    = 512;       // reference cycles
    localparam int  SETTLE_CYCLES    = 100;
    localparam int  RAIL_MARGIN      = 8;         // LSB, the logic's own near-rail zone
    localparam int  RAIL_CYCLES      = 64;
    localparam int  CROSSING_CYCLES  = 6;         // fs to fref and back, register and flag latency
    localparam int  CHECK_CYCLES     = 14;        // a write in the loop to the band check's answer
    localparam int  LOSS_CYCLES      = 16;
    localparam real RAMP_KELVIN      = 30.0;
    localparam int  RAMP_CYCLES      = 1500;      // 1 K per us
    localparam real PHASE_HIT        = 1.0;       // UI, one DCO cycle swallowed
    localparam real BAND_CHANGE_FCW  = 16.25;
    localparam real INTEGRATOR_LIMIT = 7.99;      // UI per cycle, the filter's saturation less a step
    localparam real INTEGRATOR_JUMP  = 8.0;       // UI per cycle in one cycle
    localparam int  OVERRIDE_CYCLES  = 3000;      // two returns to the search with the calibration between
    localparam int  ENABLE_CYCLES    = 2;         // lock on fref to clk_en a cycle later on fs
    localparam int  DISABLE_CYCLES   = 2;         // cal_fail to dco_en low
    localparam int  REFUSED_CYCLES   = 250;       // held in FAIL before the good word
    localparam real GOOD_FCW         = 18.5;      // locks on every table

    // SETTINGS
    string case_name, scenario;
    real   fcw_value;

    // PLL PORTS
    logic        fref, fs, rst_n;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    logic        reg_we;
    logic [47:0] q;
    logic [4:0]  count;
    logic        bias_fast, dco_en, lock, cal_fail, clk_en;
    logic [4:0]  band;
    logic [15:0] therm;
    logic [3:0]  sub;
    logic [3:0]  dither;
    logic        ckv, ckr;

    pll_top top (
        .fref, .fs, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .q, .count,
        .bias_fast, .dco_en, .band, .therm, .sub, .dither, .lock, .cal_fail, .clk_en
    );

    dco_model #(.EDGES(!PHASE_SAMPLED)) dco (.band, .therm, .sub, .ckv);
    tdc_model #(.PHASE_SAMPLED(PHASE_SAMPLED)) tdc (.ckv, .fs, .dither, .q);
    counter_model #(.PHASE_SAMPLED(PHASE_SAMPLED)) counter (.ckv, .fs, .count, .ckr);

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    // CLOCKS
    initial begin
        fref = 1'b0;
        fs   = 1'b0;
        forever #(REFERENCE_PERIOD * 0.5e12) fref = !fref;
    end

    always @(fref)
        fs <= #(WINDOW_DELAY * 1e12) fref;

    // DCO ENABLE
    // The model has no enable input, so the testbench starts it on the first rise of dco_en and
    // leaves it running. Outside the failure cases every later fall of dco_en is counted as a fault.
    int dco_drops = 0;

    always @(posedge dco_en)
        if (!dco.started)
            dco.start(0.0);

    always @(negedge dco_en)
        if (dco.started)
            dco_drops++;

    // MONITOR
    event        sampled;
    int          cycle = 0;
    int          code;                    // applied fine code, 16 units + sub
    int          state;
    logic [15:0] gain_read, band_read;
    int          lock_low, lock_high, lock_falls, fail_high, unknown_outputs;
    real         first_fall;
    int          code_min, code_max;
    int          visits [0:15];
    int          gain_changes;
    logic [15:0] gain_previous;
    real         integrator_peak;         // UI per cycle, largest magnitude
    real         integrator_now, integrator_last;
    int          integrator_jumps;        // loop cycles that moved the integrator by more than its step
    bit          running_last = 1'b0;
    int          near_rail_cycles = 0;    // consecutive samples of the logic's fine code near a rail
    int          near_rail_before;
    logic        lock_previous = 1'b0;

    // output enable and failure, from time zero
    int          enable_faults = 0;       // samples with clk_en high without a lock since the loop closed
    int          enable_high = 0;
    bit          locked_since_close = 1'b0;
    bit          lock_before = 1'b0, enable_before = 1'b0;
    int          lock_rise = -1, enable_rise = -1;     // cycle of the latest rise
    int          first_lock_cycle = -1, first_enable_cycle = -1;
    int          fail_cycle = -1;         // first sample with cal_fail high
    int          dco_late = 0;            // samples with dco_en not low from DISABLE_CYCLES after it
    int          dco_high = 0;
    int          enable_low;              // in the window
    int          first_write_cycle;       // the FCW write after reset

    task automatic open_window();
        lock_low        = 0;
        lock_high       = 0;
        lock_falls      = 0;
        fail_high       = 0;
        unknown_outputs = 0;
        first_fall      = -1.0;
        code_min        = 256;
        code_max        = 0;
        gain_changes    = 0;
        enable_low      = 0;
        gain_previous   = gain_read;
        integrator_peak = 0.0;
        integrator_jumps = 0;
        for (int k = 0; k < 16; k++)
            visits[k] = 0;
    endtask

    function automatic bit loop_state(input logic [3:0] code);
        return code == STATE_ACQUIRE || code == STATE_CALIBRATE || code == STATE_TRACK || code == STATE_SPREAD;
    endfunction

    // Registers are read 4 ns after the fs edge, between the writes, which hold the port from the
    // falling fref edge to 1 ns after the rising one.
    always @(posedge fs) begin
        #1000;
        cycle++;
        code = 16 * $countones(therm) + sub;
        if (!reg_we) begin
            reg_addr = STATUS;
            #1 state = reg_rdata[7:4];
            reg_addr = GAIN;
            #1 gain_read = reg_rdata;
            reg_addr = BAND;
            #1 band_read = reg_rdata;
            reg_addr = STATUS;
        end

        if ((^{lock, cal_fail, clk_en, band, therm, sub}) === 1'bx)
            unknown_outputs++;
        if (lock === 1'b1)
            lock_high++;
        else
            lock_low++;
        if (lock_previous === 1'b1 && lock !== 1'b1) begin
            lock_falls++;
            if (first_fall < 0.0)
                first_fall = now();
        end
        lock_previous = lock;
        if (cal_fail === 1'b1)
            fail_high++;
        if (code < code_min) code_min = code;
        if (code > code_max) code_max = code;
        visits[state]++;
        if (gain_read !== gain_previous)
            gain_changes++;
        gain_previous = gain_read;
        // The integrator moves by at most 0.5 UI per cycle a cycle, and by 5.5 at the gear change,
        // so a larger move between two running cycles is a wrap.
        integrator_now = real'(top.core.integrator) / 262144.0;
        if ($abs(integrator_now) > integrator_peak)
            integrator_peak = $abs(integrator_now);
        if (running_last && top.core.running === 1'b1 && $abs(integrator_now - integrator_last) > INTEGRATOR_JUMP)
            integrator_jumps++;
        integrator_last = integrator_now;
        running_last = top.core.running === 1'b1;

        // The logic's own fine code is watched, because the applied code dithers across the zone's edges.
        near_rail_before = near_rail_cycles;
        if (top.core.fine_code >= 17'(RAIL_MARGIN << 8) && top.core.fine_code <= 17'((256 - RAIL_MARGIN) << 8))
            near_rail_cycles = 0;
        else
            near_rail_cycles++;

        // clk_en may rise only after a lock seen since the loop last closed, and must be low outside it.
        // The sequencer state is read from the top, because the register reads skip the write cycles.
        if (clk_en === 1'b1) begin
            enable_high++;
            if (!(locked_since_close && loop_state(top.state)))
                enable_faults++;
        end else begin
            enable_low++;
        end
        if (lock === 1'b1 && !lock_before) begin
            lock_rise = cycle;
            if (first_lock_cycle < 0)
                first_lock_cycle = cycle;
        end
        if (clk_en === 1'b1 && !enable_before) begin
            enable_rise = cycle;
            if (first_enable_cycle < 0)
                first_enable_cycle = cycle;
        end
        lock_before = lock === 1'b1;
        enable_before = clk_en === 1'b1;
        locked_since_close = loop_state(top.state) && (locked_since_close || lock === 1'b1);
        if (dco_en === 1'b1)
            dco_high++;
        if (cal_fail === 1'b1 && fail_cycle < 0)
            fail_cycle = cycle;
        if (fail_cycle >= 0 && cycle >= fail_cycle + DISABLE_CYCLES && dco_en !== 1'b0)
            dco_late++;
        -> sampled;
    end

    // BAND CHECK
    // Every answer of the serial band check is compared with the single-cycle form of the check, taken
    // from the code, gain and step at the write.
    longint check_expected;
    int     check_answers = 0, check_mismatches = 0;

    always @(posedge fs) begin
        if (top.write_fs === 1'b1)
            check_expected = longint'(top.fine_code) - ((longint'(top.step_fs) * longint'(top.gain)) >>> 14);
        if (top.check_done === 1'b1) begin
            check_answers++;
            if (top.band_needed !== (check_expected < 2048 || check_expected > 63488))
                check_mismatches++;
        end
    end

    function automatic string check_text();
        return $sformatf("%0d of %0d band check answers differ from the single-cycle check",
                         check_mismatches, check_answers);
    endfunction

    // REGISTER PORT
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge fref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge fref);
        #1000;
        reg_we   = 1'b0;
        reg_addr = STATUS;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(sampled);
        reg_addr = address;
        #1 data = reg_rdata;
        reg_addr = STATUS;
    endtask

    function automatic logic [15:0] fraction_bits(input real value);
        return 16'($rtoi((value - $floor(value)) * 65536.0 + 0.5));
    endfunction

    task automatic write_word(input logic [15:0] whole, input logic [15:0] fraction);
        write_register(FCW_FRACTION, fraction);
        write_register(FCW_INTEGER, whole);
    endtask

    task automatic write_fcw(input real value);
        write_word(16'($rtoi($floor(value))), fraction_bits(value));
    endtask

    // WAITS
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(sampled);
    endtask

    // Time of the first sample with lock asserted before the limit, or -1.
    task automatic wait_for_lock(input real limit, output real locked_at);
        locked_at = -1.0;
        while (locked_at < 0.0 && now() < limit) begin
            @(sampled);
            if (lock === 1'b1)
                locked_at = now();
        end
    endtask

    task automatic wait_for_state(input int wanted, input real limit, output real reached_at);
        reached_at = -1.0;
        while (reached_at < 0.0 && now() < limit) begin
            @(sampled);
            if (state == wanted)
                reached_at = now();
        end
    endtask

    // RESULTS
    task automatic report(input string name, input bit ok, input string detail);
        $display("%s %s (%s)", ok ? "PASS" : "FAIL", name, detail);
    endtask

    function automatic string code_range();
        return $sformatf("code %0d to %0d", code_min, code_max);
    endfunction

    function automatic bit clear_of_rails();
        return code_min >= RAIL_MARGIN && code_max <= 256 - RAIL_MARGIN;
    endfunction

    // Lock from a cold start; -1 and a failed case when none came in time.
    task automatic first_lock(output real locked_at);
        wait_for_lock(LOCK_LIMIT, locked_at);
        if (locked_at < 0.0)
            report(case_name, 0, $sformatf("no lock within %.0f us, state %0d, band %0d, code %0d, cal_fail %b",
                                           LOCK_LIMIT * 1e6, state, band, code, cal_fail));
    endtask

    // CASES
    function automatic string lock_text(input real locked_at, input real written_at);
        if (locked_at < 0.0)
            return "no lock";
        return $sformatf("lock %.2f us after the write", (locked_at - written_at) * 1e6);
    endfunction

    function automatic string cycles_after(input int seen, input int written);
        if (seen < 0)
            return "never";
        return $sformatf("%0d cycles after the write", seen - written);
    endfunction

    function automatic string enable_rise_text(input int rise, input int locked);
        if (rise < 0)
            return "clk_en never rose";
        return $sformatf("clk_en rose %0d cycles after the lock", rise - locked);
    endfunction

    task automatic cold_start();
        real         locked_at;
        logic [15:0] gains;
        bit          ok;

        first_lock(locked_at);
        if (locked_at < 0.0) begin
            report({case_name, "_clk_en"}, 0, $sformatf("no lock, clk_en high for %0d cycles", enable_high));
            return;
        end
        read_register(LOOP, gains);
        open_window();
        wait_cycles(SPREAD_PERIOD);
        ok = lock_low == 0 && fail_high == 0 && clear_of_rails() && visits[STATE_SPREAD] == SPREAD_PERIOD
             && dco_drops == 0 && unknown_outputs == 0 && gains == TRACK_GAINS && top.core.track_gains === TRACK_GAINS;
        report(case_name, ok, $sformatf({"lock at %.2f us, band %0d, %s over %0d cycles with %0d in spread, ",
                                         "lock low %0d, cal_fail high %0d, DCO disabled %0d times, ",
                                         "LOOP reads %h and the loop runs %h"},
                                        locked_at * 1e6, band, code_range(), SPREAD_PERIOD,
                                        visits[STATE_SPREAD], lock_low, fail_high, dco_drops, gains,
                                        top.core.track_gains));
        ok = first_enable_cycle > first_lock_cycle && first_enable_cycle <= first_lock_cycle + ENABLE_CYCLES
             && enable_faults == 0 && enable_low == 0;
        report({case_name, "_clk_en"}, ok,
               $sformatf({"%s at cycle %0d, %0d cycles high before a lock or outside the loop, ",
                          "low for %0d of the %0d cycles after"},
                         enable_rise_text(first_enable_cycle, first_lock_cycle), first_lock_cycle, enable_faults,
                         enable_low, SPREAD_PERIOD));
    endtask

    task automatic unreachable();
        real   flagged_at;
        string flag;
        bit    ok;

        open_window();
        flagged_at = -1.0;
        while (now() < LOCK_LIMIT) begin
            @(sampled);
            if (cal_fail === 1'b1 && flagged_at < 0.0)
                flagged_at = now();
        end
        $display("cal_fail_raised = %0d", flagged_at >= 0.0);
        flag = "never raised";
        if (flagged_at >= 0.0)
            flag = $sformatf("raised at %.2f us", flagged_at * 1e6);
        ok = flagged_at >= 0.0 && cal_fail === 1'b1 && lock_high == 0 && unknown_outputs == 0;
        report(case_name, ok, $sformatf("cal_fail %s, lock high for %0d of %0d cycles up to %.0f us, band %0d, %s",
                                        flag, lock_high, cycle, LOCK_LIMIT * 1e6, band, code_range()));
        ok = fail_cycle >= 0 && dco_late == 0 && dco_en === 1'b0 && enable_high == 0;
        report({case_name, "_disabled"}, ok,
               $sformatf({"dco_en high for %0d cycles in all and for %0d from %0d cycles after cal_fail, ",
                          "clk_en high for %0d cycles"},
                         dco_high, dco_late, DISABLE_CYCLES, enable_high));
    endtask

    // A refused word written after reset: FAIL at once, with the DCO and the output off, then a
    // good word that must lock.
    task automatic refused_word();
        int          refused_dco, refused_enable, refused_lock;
        logic [15:0] fraction, whole;
        string       flag;
        real         written_at, locked_at;
        bit          ok;

        wait_cycles(REFUSED_CYCLES);
        read_register(FCW_FRACTION, fraction);
        read_register(FCW_INTEGER, whole);
        refused_dco = dco_high;
        refused_enable = enable_high;
        refused_lock = lock_high;
        flag = cycles_after(fail_cycle, first_write_cycle);
        ok = fail_cycle >= 0 && fail_cycle <= first_write_cycle + CROSSING_CYCLES && cal_fail === 1'b1
             && state == STATE_FAIL && dco_late == 0 && dco_en === 1'b0 && refused_enable == 0 && refused_lock == 0
             && whole == 16'($rtoi($floor(fcw_value))) && fraction == fraction_bits(fcw_value);
        report(case_name, ok,
               $sformatf({"FCW read %0d + %0d/65536, cal_fail raised %s, state %0d, dco_en high %0d cycles, ",
                          "clk_en %0d, lock %0d in %0d cycles from reset"},
                         whole, fraction, flag, state, refused_dco, refused_enable, refused_lock, cycle));

        written_at = now();
        write_fcw(GOOD_FCW);
        wait_for_lock(now() + LOCK_LIMIT, locked_at);
        if (locked_at >= 0.0)
            wait_cycles(ENABLE_CYCLES);
        ok = locked_at >= 0.0 && cal_fail === 1'b0 && clk_en === 1'b1 && enable_faults == 0
             && enable_rise > lock_rise && enable_rise <= lock_rise + ENABLE_CYCLES;
        report({case_name, "_recovery"}, ok,
               $sformatf("FCW %.2f, %s, cal_fail %b, %s, %0d cycles of clk_en before a lock or outside the loop",
                         GOOD_FCW,
                         lock_text(locked_at, written_at),
                         cal_fail, enable_rise_text(enable_rise, lock_rise), enable_faults));
    endtask

    // A refused word written while locked must stop the output at once and never reach the loop.
    task automatic refused_in_lock();
        real         locked_at;
        int          written_cycle, loop_words, enable_cycle, lock_cycle;
        logic [20:0] held;
        bit          ok, enabled;

        first_lock(locked_at);
        if (locked_at < 0.0)
            return;
        wait_cycles(SETTLE_CYCLES);
        enabled = clk_en === 1'b1;
        held = top.fcw_fs;
        written_cycle = cycle;
        enable_cycle = -1;
        lock_cycle = -1;
        loop_words = 0;
        write_fcw(fcw_value);
        repeat (REFUSED_CYCLES) begin
            @(sampled);
            if (enable_cycle < 0 && clk_en !== 1'b1)
                enable_cycle = cycle;
            if (lock_cycle < 0 && lock !== 1'b1)
                lock_cycle = cycle;
            if (top.fcw_fs !== held)
                loop_words++;
        end
        ok = enabled && enable_cycle >= 0 && enable_cycle <= written_cycle + CROSSING_CYCLES
             && lock_cycle >= 0 && lock_cycle <= written_cycle + CROSSING_CYCLES
             && fail_cycle >= 0 && fail_cycle <= written_cycle + CROSSING_CYCLES && dco_late == 0
             && clk_en === 1'b0 && lock !== 1'b1 && state == STATE_FAIL && loop_words == 0;
        report(case_name, ok,
               $sformatf({"clk_en %b before, clk_en low %s, lock low %s, cal_fail %s, dco_en not low %0d cycles ",
                          "after it, state %0d, the loop word changed in %0d cycles"},
                         enabled, cycles_after(enable_cycle, written_cycle), cycles_after(lock_cycle, written_cycle),
                         cycles_after(fail_cycle, written_cycle), dco_late, state, loop_words));
    endtask

    // The ends of the range, 16.0 and 20.0, are accepted and the words one LSB outside them refused.
    task automatic limit_word(input int k, output logic [15:0] whole, output logic [15:0] fraction,
                              output bit refused);
        case (k)
            0:       {whole, fraction, refused} = {16'd15, 16'hffff, 1'b1};
            1:       {whole, fraction, refused} = {16'd16, 16'h0000, 1'b0};
            2:       {whole, fraction, refused} = {16'd20, 16'h0001, 1'b1};
            default: {whole, fraction, refused} = {16'd20, 16'h0000, 1'b0};
        endcase
    endtask

    task automatic word_limits();
        logic [15:0] whole, fraction;
        bit          refused;
        string       seen;
        real         written_at, locked_at;
        bit          ok;

        ok = 1'b1;
        seen = "";
        for (int k = 0; k < 4; k++) begin
            limit_word(k, whole, fraction, refused);
            written_at = now();
            write_word(whole, fraction);
            wait_cycles(CROSSING_CYCLES);
            ok &= (cal_fail === refused) && ((state == STATE_FAIL) == refused);
            if (k > 0)
                seen = {seen, ", "};
            seen = {seen, $sformatf("%0d + %0d/65536 ", whole, fraction)};
            if (cal_fail === 1'b1)
                seen = {seen, "refused"};
            else
                seen = {seen, "accepted"};
        end
        wait_for_lock(now() + LOCK_LIMIT, locked_at);
        ok &= locked_at >= 0.0;
        report(case_name, ok, $sformatf("%s, %s", seen, lock_text(locked_at, written_at)));
    endtask

    // clk_en through a write that takes the loop back to the search
    task automatic band_change();
        real   locked_at, relocked_at, written_at;
        int    changed_cycle, left_cycle, band_before;
        bit    ok, enabled, low_on_leaving;
        string leaving;

        first_lock(locked_at);
        if (locked_at < 0.0)
            return;
        wait_cycles(SETTLE_CYCLES);
        enabled = clk_en === 1'b1;
        band_before = band;
        changed_cycle = cycle;
        written_at = now();
        left_cycle = -1;
        low_on_leaving = 1'b0;
        write_fcw(BAND_CHANGE_FCW);
        while (left_cycle < 0 && cycle < changed_cycle + 200) begin
            @(sampled);
            if (!loop_state(top.state)) begin
                left_cycle = cycle;
                low_on_leaving = clk_en === 1'b0;
            end
        end
        leaving = "the loop never left within 200 cycles";
        if (left_cycle >= 0)
            leaving = $sformatf("the loop left %0d cycles after the write with clk_en %b", left_cycle - changed_cycle,
                                !low_on_leaving);
        wait_for_lock(now() + LOCK_LIMIT, relocked_at);
        if (relocked_at >= 0.0)
            wait_cycles(ENABLE_CYCLES);
        ok = enabled && left_cycle >= 0 && left_cycle <= changed_cycle + CROSSING_CYCLES + CHECK_CYCLES
             && low_on_leaving && relocked_at >= 0.0 && band != band_before && enable_faults == 0
             && check_answers > 0 && check_mismatches == 0 && enable_rise > lock_rise && enable_rise <= lock_rise + ENABLE_CYCLES;
        report(case_name, ok,
               $sformatf({"FCW %.2f to %.2f, band %0d to %0d, clk_en %b before, %s, %s, %s, ",
                          "%0d cycles of clk_en before a lock or outside the loop, %s"},
                         fcw_value, BAND_CHANGE_FCW, band_before, band, enabled, leaving,
                         lock_text(relocked_at, written_at),
                         enable_rise_text(enable_rise, lock_rise), enable_faults, check_text()));
    endtask

    task automatic split_write();
        real         locked_at, target;
        logic [15:0] fraction, whole;
        bit          ok;

        first_lock(locked_at);
        if (locked_at < 0.0)
            return;
        wait_cycles(SETTLE_CYCLES);
        target = fcw_value + 0.02;
        open_window();
        write_register(FCW_FRACTION, fraction_bits(target));
        wait_cycles(20);
        write_register(FCW_INTEGER, 16'($rtoi($floor(target))));
        wait_cycles(4 * RAIL_CYCLES);
        read_register(FCW_FRACTION, fraction);
        read_register(FCW_INTEGER, whole);
        ok = lock_low == 0 && visits[STATE_SEARCH] == 0 && fraction == fraction_bits(target)
             && whole == 16'($rtoi($floor(target))) && fail_high == 0 && check_answers > 0 && check_mismatches == 0;
        report(case_name, ok, $sformatf("%.2f to %.2f while locked, lock low %0d cycles, %0d cycles in search, FCW read %0d + %0d/65536, %s",
                                        fcw_value, target, lock_low, visits[STATE_SEARCH], whole, fraction,
                                        check_text()));
    endtask

    task automatic spread_toggle();
        real         locked_at;
        logic [15:0] held;
        int          off_changes, off_low, off_track;
        bit          ok;

        first_lock(locked_at);
        if (locked_at < 0.0)
            return;
        wait_cycles(SETTLE_CYCLES);

        open_window();
        write_register(CONTROL, SPREAD_OFF);
        wait_cycles(CROSSING_CYCLES);
        held = gain_read;
        gain_changes = 0;
        wait_cycles(2 * SPREAD_PERIOD);
        off_changes = gain_changes;
        off_track = visits[STATE_TRACK];
        off_low = lock_low;

        // The LMS updates once a profile period, so two periods on must show it moving again.
        write_register(CONTROL, SPREAD_ON);
        gain_changes = 0;
        wait_cycles(2 * SPREAD_PERIOD);
        ok = lock_low == 0 && off_changes == 0 && gain_changes > 0 && off_track > 0 && state == STATE_SPREAD
             && fail_high == 0;
        report(case_name, ok, $sformatf({"gain %0d and %0d changes over %0d cycles off, %0d changes in the next ",
                                         "%0d on, %0d cycles in tracking, lock low %0d cycles off and %0d after"},
                                        held, off_changes, 2 * SPREAD_PERIOD, gain_changes, 2 * SPREAD_PERIOD,
                                        off_track, off_low, lock_low - off_low));
    endtask

    task automatic phase_hit();
        real   locked_at, hit_at, relocked_at;
        string loss, regain;
        bit    ok;

        first_lock(locked_at);
        if (locked_at < 0.0)
            return;
        wait_cycles(SETTLE_CYCLES);
        open_window();
        @(sampled);
        hit_at = now();
        dco.start(dco.phase_at(now()) - PHASE_HIT);
        wait_cycles(LOSS_CYCLES);
        relocked_at = -1.0;
        if (lock_falls > 0)
            wait_for_lock(now() + LOCK_LIMIT, relocked_at);
        loss = $sformatf("held for %0d cycles", LOSS_CYCLES);
        if (lock_falls > 0)
            loss = $sformatf("lost after %.0f ns", (first_fall - hit_at) * 1e9);
        regain = "not regained";
        if (relocked_at >= 0.0)
            regain = $sformatf("regained %.2f us after the hit", (relocked_at - hit_at) * 1e6);
        ok = lock_falls > 0 && relocked_at >= 0.0 && fail_high == 0;
        report(case_name, ok, $sformatf("%.1f UI hit, lock %s, %s, %0d cycles in search", PHASE_HIT, loss, regain,
                                        visits[STATE_SEARCH]));
    endtask

    task automatic drift_then_band_change();
        real   locked_at, searched_at, relocked_at, written_at;
        int    band_before;
        bit    held, ok;
        string regain, search;

        first_lock(locked_at);
        if (locked_at < 0.0) begin
            report({case_name, "_band_change"}, 0, "no lock before the ramp");
            return;
        end
        wait_cycles(SETTLE_CYCLES);

        // RAMP
        open_window();
        for (int n = 1; n <= RAMP_CYCLES; n++) begin
            @(sampled);
            dco.temperature = RAMP_KELVIN * n / RAMP_CYCLES;
        end
        held = lock_low == 0;
        relocked_at = now();
        if (lock !== 1'b1)
            wait_for_lock(now() + LOCK_LIMIT, relocked_at);
        regain = "held";
        if (!held)
            regain = (relocked_at >= 0.0) ? "lost and regained" : "lost";
        ok = relocked_at >= 0.0 && fail_high == 0 && dco_drops == 0;
        report(case_name, ok, $sformatf({"%.0f K at %.0f ppm/K over %.0f us, lock %s, %0d cycles in search, ",
                                         "band %0d, %s"},
                                        RAMP_KELVIN, dco.drift_ppm_per_k, RAMP_CYCLES * REFERENCE_PERIOD * 1e6,
                                        regain, visits[STATE_SEARCH], band, code_range()));
        if (!ok) begin
            report({case_name, "_band_change"}, 0, "no lock after the ramp");
            return;
        end

        // BAND CHANGE
        band_before = band;
        open_window();
        written_at = now();
        write_fcw(BAND_CHANGE_FCW);
        wait_for_state(STATE_SEARCH, now() + 4.0e-6, searched_at);
        relocked_at = -1.0;
        if (searched_at >= 0.0)
            wait_for_lock(now() + LOCK_LIMIT, relocked_at);
        if (relocked_at >= 0.0) begin
            open_window();
            wait_cycles(SPREAD_PERIOD);
        end
        search = "not entered within 4 us";
        if (searched_at >= 0.0)
            search = "entered";
        regain = "not regained";
        if (relocked_at >= 0.0)
            regain = $sformatf("regained %.2f us after the write", (relocked_at - written_at) * 1e6);
        ok = searched_at >= 0.0 && relocked_at >= 0.0 && band != band_before && lock_low == 0 && fail_high == 0
             && clear_of_rails();
        report({case_name, "_band_change"}, ok,
               $sformatf("FCW %.2f to %.2f, band %0d to %0d, search %s, lock %s, then %s and lock low %0d cycles",
                         fcw_value, BAND_CHANGE_FCW, band_before, band, search, regain, code_range(), lock_low));
    endtask

    // The neighbour written must leave the target out of fine reach, so the code has to rail.
    task automatic find_neighbour(input int locked_band, input real target, output int found);
        real fastest, slowest;
        found = -1;
        for (int neighbour = locked_band - 1; neighbour <= locked_band + 1; neighbour += 2) begin
            if (found < 0 && neighbour >= 0 && neighbour <= 31) begin
                fastest = dco.frequency_of(5'(neighbour), 16'h0000, 4'd0);
                slowest = dco.frequency_of(5'(neighbour), 16'hffff, 4'd0);
                if (target > fastest || target < slowest)
                    found = neighbour;
            end
        end
    endtask

    // The loop first runs into the rail in tracking, where the rail rule returns it to the search
    // within 64 cycles. The search loads the overridden band again, and the loop then runs into the
    // rail through acquisition and calibration, where no rail rule applies, so its integrator must
    // wind up to the limit and hold there until the rail rule trips once more. The integrator has
    // its own line, because a wrapping integrator shows only there.
    task automatic band_override();
        real   locked_at;
        int    locked_band, neighbour, written_cycle, railed_cycle, lost_cycle, first_back, second_back;
        int    restarted_cycle, limit_cycle, other_bands, relocked, near_run;
        string limit_name, rail, loss, path, limit;
        bit    ok, in_loop;

        limit_name = {case_name, "_integrator_limit"};
        first_lock(locked_at);
        if (locked_at < 0.0) begin
            report(limit_name, 0, "no lock before the override");
            return;
        end
        wait_cycles(SETTLE_CYCLES);
        locked_band = band;
        find_neighbour(locked_band, fcw_value / REFERENCE_PERIOD, neighbour);
        if (neighbour < 0) begin
            report(case_name, 0, $sformatf("both neighbours of band %0d reach %.2f MHz", locked_band,
                                           fcw_value / REFERENCE_PERIOD * 1e-6));
            report(limit_name, 0, "no override written");
            return;
        end

        open_window();
        written_cycle = cycle;
        write_register(BAND, OVERRIDE | 16'(neighbour));
        wait_cycles(2 * CROSSING_CYCLES);
        if (band != neighbour) begin
            report(case_name, 0, $sformatf({"band %0d stayed on the DCO %0d cycles after band %0d was written ",
                                            "with override, state %0d, BAND reads %h"},
                                           band, 2 * CROSSING_CYCLES, neighbour, state, band_read));
            report(limit_name, 0, $sformatf("band %0d never applied, integrator peak %.2f UI per cycle",
                                            neighbour, integrator_peak));
            return;
        end

        // RAIL AND BOTH PATHS BACK
        railed_cycle = -1;
        lost_cycle = -1;
        first_back = -1;
        second_back = -1;
        restarted_cycle = -1;
        limit_cycle = -1;
        other_bands = 0;
        relocked = 0;
        near_run = 0;
        in_loop = 1'b1;
        while (second_back < 0 && cycle < written_cycle + OVERRIDE_CYCLES
               && !(first_back < 0 && cycle > written_cycle + 1000)
               && !(first_back < 0 && near_rail_cycles > RAIL_CYCLES + CROSSING_CYCLES)) begin
            @(sampled);
            if (railed_cycle < 0 && (code == 0 || code == 256))
                railed_cycle = cycle;
            if (lost_cycle < 0 && lock !== 1'b1)
                lost_cycle = cycle;
            if (lost_cycle >= 0 && lock === 1'b1)
                relocked++;
            if (limit_cycle < 0 && integrator_peak >= INTEGRATOR_LIMIT)
                limit_cycle = cycle;
            if (top.core.running === 1'b1 && band != neighbour)
                other_bands++;
            if (state == STATE_START || state == STATE_SEARCH) begin
                if (railed_cycle >= 0 && first_back < 0) begin
                    first_back = cycle;
                    near_run = near_rail_before;
                end else if (restarted_cycle >= 0 && in_loop) begin
                    second_back = cycle;
                end
                in_loop = 1'b0;
            end else if (first_back >= 0 && top.core.running === 1'b1 && !in_loop) begin
                restarted_cycle = cycle;
                in_loop = 1'b1;
            end
        end

        rail = $sformatf("never at a rail (%s)", code_range());
        if (railed_cycle >= 0)
            rail = $sformatf("at a rail %0d cycles after the write", railed_cycle - written_cycle);
        loss = "held";
        if (lost_cycle >= 0)
            loss = $sformatf("lost %0d cycles after the write", lost_cycle - written_cycle);
        path = $sformatf("not back to band search within %0d cycles of reaching %0d LSB of a rail, or 1000 of the write",
                         RAIL_CYCLES + CROSSING_CYCLES, RAIL_MARGIN);
        if (first_back >= 0)
            path = $sformatf("back to the search after %0d cycles within %0d LSB of a rail", near_run, RAIL_MARGIN);
        if (first_back >= 0 && second_back >= 0)
            path = {path, $sformatf(" and again %0d cycles after the loop restarted", second_back - restarted_cycle)};
        else if (first_back >= 0)
            path = {path, $sformatf(" but not again within %0d cycles of the write", OVERRIDE_CYCLES)};
        ok = railed_cycle >= 0 && lost_cycle >= 0 && first_back >= 0 && second_back >= 0 && relocked == 0
             && near_run >= RAIL_CYCLES && near_run <= RAIL_CYCLES + CROSSING_CYCLES
             && other_bands == 0 && fail_high == 0;
        report(case_name, ok, $sformatf({"band %0d overridden to %0d, code %s, lock %s and high %0d cycles after, ",
                                         "sequencer %s, %0d loop cycles on another band"},
                                        locked_band, neighbour, rail, loss, relocked, path, other_bands));
        limit = "never reached";
        if (limit_cycle >= 0)
            limit = $sformatf("reached %0d cycles after the write", limit_cycle - written_cycle);
        report(limit_name, limit_cycle >= 0 && integrator_jumps == 0,
               $sformatf("integrator peak %.2f UI per cycle against its 8 limit, %s, %0d jumps above %.0f UI per cycle",
                         integrator_peak, limit, integrator_jumps, INTEGRATOR_JUMP));
    endtask

    // SEQUENCE
    initial begin
        if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("scenario=%s", scenario)
            || !$value$plusargs("fcw=%f", fcw_value))
            $fatal(1, "system_tb: +case, +scenario and +fcw are needed");
        #0;
        check_names();

        rst_n     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = STATUS;
        reg_wdata = '0;
        #(2.7 * REFERENCE_PERIOD * 1e12);
        rst_n = 1'b1;
        repeat (4) @(posedge fref);

        write_register(CONTROL, SPREAD_ON);
        write_fcw(scenario == "refused_in_lock" ? GOOD_FCW : fcw_value);
        first_write_cycle = cycle;

        if (scenario == "cold_start")
            cold_start();
        else if (scenario == "unreachable")
            unreachable();
        else if (scenario == "split_write")
            split_write();
        else if (scenario == "spread_toggle")
            spread_toggle();
        else if (scenario == "phase_hit")
            phase_hit();
        else if (scenario == "drift")
            drift_then_band_change();
        else if (scenario == "band_override")
            band_override();
        else if (scenario == "band_change")
            band_change();
        else if (scenario == "refused_word")
            refused_word();
        else if (scenario == "refused_in_lock")
            refused_in_lock();
        else if (scenario == "word_limits")
            word_limits();
        else
            $fatal(1, "system_tb: unknown scenario %s", scenario);
        $finish;
    end

endmodule
