// TDC decoder edges with bubbles, the normaliser's period and reciprocal, and the fraction two edges later.
`timescale 1ns/1ps

module tdc_tb;

    logic        clk = 1'b0, rst_n = 1'b1;
    logic [47:0] q;
    logic [5:0]  rise, fall, high_width, low_width;
    logic        rise_valid, fall_valid, high_valid, low_valid;
    logic [9:0]  eps;
    logic [11:0] period;
    logic [15:0] reciprocal, one_reciprocal;
    logic [5:0]  edge_count, falling_count;
    logic [10:0] position_sum;
    logic        newest_falling, every_edge, every_ready;
    logic        loop_valid = 1'b1, period_ready;
    logic signed [15:0] duty;
    int          misses, bubble_cases;
    logic [20:0] fcw = 21'(20 * 65536);
    logic [4:0]  band = 5'd12;

    // edge search registered at the end of stage 1, as in pll_core
    logic [5:0]  s1_rise, s1_fall, s1_high_width, s1_low_width, s1_edge_count, s1_falling_count;
    logic        s1_rise_valid, s1_fall_valid, s1_high_valid, s1_low_valid, s1_newest_falling;
    logic [10:0] s1_position_sum;

    tdc_decoder decoder (.q, .rise, .rise_valid, .fall, .fall_valid, .high_width, .high_valid,
                         .low_width, .low_valid, .edge_count, .falling_count, .position_sum, .newest_falling);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            {s1_rise, s1_fall, s1_high_width, s1_low_width, s1_edge_count, s1_falling_count, s1_rise_valid,
             s1_fall_valid, s1_high_valid, s1_low_valid, s1_newest_falling, s1_position_sum} <= '0;
        else
            {s1_rise, s1_fall, s1_high_width, s1_low_width, s1_edge_count, s1_falling_count, s1_rise_valid,
             s1_fall_valid, s1_high_valid, s1_low_valid, s1_newest_falling, s1_position_sum}
                <= {rise, fall, high_width, low_width, edge_count, falling_count, rise_valid,
                    fall_valid, high_valid, low_valid, newest_falling, position_sum};

    tdc_normalizer normalizer (.clk, .rst_n, .preset_period(12'd1920), .preset_reciprocal(16'd8738),
                               .high_width(s1_high_width), .high_valid(s1_high_valid),
                               .low_width(s1_low_width), .low_valid(s1_low_valid), .fcw(fcw), .fcw_ahead(fcw),
                               .band(band), .sample_valid(1'b1), .loop_valid, .period_ready, .period, .one_reciprocal, .reciprocal, .every_ready, .duty);

    tdc_fraction fraction (.clk, .rst_n, .reciprocal, .every_ready, .next_edge_count(edge_count),
                           .rise(s1_rise), .rise_valid(s1_rise_valid),
                           .fall(s1_fall), .fall_valid(s1_fall_valid), .edge_count(s1_edge_count),
                           .falling_count(s1_falling_count), .position_sum(s1_position_sum),
                           .newest_falling(s1_newest_falling), .one_reciprocal, .duty, .eps, .every_edge);

    always #10 clk = !clk;

    // ckv seen along the chain: rising edge between samples rise_at and rise_at + 1
    function automatic logic [47:0] pattern(input int rise_at, input int high, input int low);
        int position;
        for (int i = 0; i < 48; i++) begin
            position = (i - rise_at - 1 + 10 * (high + low)) % (high + low);
            pattern[i] = (position >= low);
        end
    endfunction

    // ckv whose newest rising edge lies since stages before the first sample point, sample i taken
    // i + 1 stages before it
    function automatic logic [47:0] sampled_at(input real since, input real period_stages, input real high);
        real back;
        for (int i = 0; i < 48; i++) begin
            back = since - (i + 1);
            back = back - period_stages * $floor(back / period_stages);
            sampled_at[i] = back < high;
        end
    endfunction

    function automatic real wrapped(input real value);
        return value - $floor(value + 0.5);
    endfunction

    task automatic every_edge_case(input real period_stages);
        real since, one_error, every_error, one_square, every_square, every_sum, high;
        real since_before [0:1];   // the samples that eps belongs to, two edges back
        int  cycles, every_cycles;
        high = 0.5 * period_stages + 0.25;
        // The samples of the case stand at the chain before reset ends, because the registered edge search
        // would otherwise hand the previous case's last samples to the first block.
        since = 3.0;
        rst_n = 1'b0;
        q = sampled_at(since, period_stages, high);
        #1 rst_n = 1'b1;
        one_square = 0.0;
        every_square = 0.0;
        every_sum = 0.0;
        cycles = 0;
        every_cycles = 0;
        since_before[0] = since;
        since_before[1] = since;
        for (int n = 0; n < 1200; n++) begin
            @(negedge clk);
            since_before[1] = since_before[0];
            since_before[0] = since;
            since = since + 0.37;
            if (since >= period_stages) since -= period_stages;
            q = sampled_at(since, period_stages, high);
            #1;
            if (n >= 1000) begin
                one_error = wrapped(((rise * 2 + 3) / 2.0) / period_stages - since / period_stages) * period_stages;
                every_error = wrapped(eps / 1024.0 - since_before[1] / period_stages) * period_stages;
                one_square += one_error ** 2;
                every_square += every_error ** 2;
                every_sum += every_error;
                every_cycles += every_edge;
                cycles++;
            end
        end
        $display("%s normalizer_every_edge_%0d (rms %0.3f stage against %0.3f for the newest edge, mean %0.3f, %0d of %0d cycles)",
                 (every_cycles == cycles && $sqrt(every_square / cycles) < 0.2
                  && $sqrt(every_square / cycles) < 0.75 * $sqrt(one_square / cycles)
                  && $abs(every_sum / cycles) < 0.05) ? "PASS" : "FAIL", $rtoi(period_stages * 10.0),
                 $sqrt(every_square / cycles), $sqrt(one_square / cycles), every_sum / cycles, every_cycles, cycles);
    endtask

    // The fraction of new samples must reach eps at the second fs edge after them, and not at the first.
    task automatic fraction_latency(input string label, input logic [47:0] next);
        logic [9:0] held;
        @(negedge clk);
        held = eps;
        q = next;
        @(posedge clk);
        #1;
        if (eps != held) begin
            misses++;
            $display("MISS %s: eps moved from %0d to %0d one edge after the samples", label, held, eps);
        end
        @(posedge clk);
        #1;
        if (eps == held) begin
            misses++;
            $display("MISS %s: eps still %0d two edges after the samples", label, eps);
        end
    endtask

    task automatic expect_value(input string label, input int got, input int want, input int tolerance);
        if (got > want + tolerance || got < want - tolerance) begin
            misses++;
            $display("MISS %s: %0d, expected %0d", label, got, want);
        end
    endtask

    initial begin
        // Reset with a falling edge, because a gated bank sees no clock edge on which to take a held reset.
        #1 rst_n = 1'b0;
        misses = 0;
        bubble_cases = 0;
        q = pattern(5, 12, 13);
        #1;

        // known answers, rising edge more recent than falling and the reverse
        expect_value("decoder_rise", rise, 5, 0);
        expect_value("decoder_fall", fall, 18, 0);
        expect_value("decoder_low_width", low_width, 13, 0);
        expect_value("decoder_high_width", high_width, 12, 0);
        q = pattern(20, 12, 13);
        #1;
        expect_value("decoder_rise_late", rise, 20, 0);
        expect_value("decoder_fall_early", fall, 8, 0);
        expect_value("decoder_high_width_early", high_width, 12, 0);
        expect_value("decoder_low_width_late", low_width, 13, 0);

        // single bubbles next to the edges move them by one stage at most
        for (int at = 2; at < 20; at++)
            for (int offset = -1; offset <= 2; offset++) begin
                q = pattern(at, 12, 13);
                q[at + offset] = !q[at + offset];
                #1;
                bubble_cases++;
                if (!rise_valid || rise > at + 1 || rise + 1 < at) begin
                    misses++;
                    $display("MISS decoder_bubble: edge at %0d, flipped bit %0d, found %0d", at, at + offset, rise);
                end
            end

        // normaliser: preset first, then the measured period of 25 stages after one block
        q = pattern(9, 12, 13);
        #1;
        expect_value("normalizer_preset_period", period, 1920, 0);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        fraction_latency("fraction_latency_newest", pattern(14, 12, 13));
        fraction_latency("fraction_latency_newest_back", pattern(9, 12, 13));
        repeat (64 + 32 - 12) @(posedge clk);
        #1;
        expect_value("normalizer_period", period, 25 * 64, 0);
        expect_value("normalizer_reciprocal", reciprocal, (1 << 24) / (25 * 64), 1);
        // K and its reciprocal follow within the next 24 cycles
        repeat (24) @(posedge clk);
        #1;
        expect_value("normalizer_every_edge", every_edge, 1, 0);
        // every edge of an exact pattern gives the newest edge's own answer
        expect_value("normalizer_eps", eps, ((9 * 2 + 3) * 1024 + 25) / 50, 1);
        fraction_latency("fraction_latency_every", pattern(14, 12, 13));
        expect_value("fraction_every_edge_kept", every_edge, 1, 0);

        // one polarity only: a window that holds a single low half-period of 20 stages
        q = '1;
        q[29:10] = '0;
        repeat (2 * 64 + 12) @(posedge clk);
        #1;
        expect_value("normalizer_one_polarity", period, 40 * 64, 0);

        $display("%s tdc_decoder_and_normalizer (%0d misses, %0d bubble cases)", misses == 0 ? "PASS" : "FAIL",
                 misses, bubble_cases);

        // EVERY EDGE
        // Periods of 24.5, 15.9 and 11.8 stages (the chain at ff, tt and ss) with a high time 0.25 stage over
        // half, whose phase moves 0.37 stage a cycle, so each edge falls on the grid at its own fraction.
        // The newest edge alone is off by up to half a stage; the mean of every edge must come out well
        // inside that, with no bias. A wrong unwrap, a wrong sign of the duty term or an overflow moves
        // it by a stage or more.
        every_edge_case(24.5);
        every_edge_case(15.9);
        every_edge_case(11.8);

        // The per-cycle 1/P from K must agree with the block's own 1/P wherever the chain may sit, so
        // the dividers are swept over 11 to 26 stages a period (K from 220 to 520 stages).
        begin
            real since, expected;
            int  sweep_misses, sweep_cases;
            sweep_misses = 0;
            sweep_cases = 0;
            for (real period_stages = 11.0; period_stages <= 26.0; period_stages += 0.25) begin
                since = 3.0;
                rst_n = 1'b0;
                q = sampled_at(since, period_stages, 0.5 * period_stages + 0.25);
                #1 rst_n = 1'b1;
                repeat (112) begin
                    @(negedge clk);
                    since = since + 0.37;
                    if (since >= period_stages) since -= period_stages;
                    q = sampled_at(since, period_stages, 0.5 * period_stages + 0.25);
                end
                #1;
                expected = 16777216.0 / period;
                sweep_cases++;
                if (!every_edge || $abs(reciprocal - expected) > 0.005 * expected) begin
                    sweep_misses++;
                    if (sweep_misses <= 5)
                        $display("MISS normalizer_reciprocal_sweep: %0.2f stages, reciprocal %0d, block's %0.1f, every edge %0d",
                                 period_stages, reciprocal, expected, every_edge);
                end
            end
            $display("%s normalizer_reciprocal_sweep (%0d misses in %0d periods)", sweep_misses == 0 ? "PASS" : "FAIL",
                     sweep_misses, sweep_cases);
        end
        begin
            int every_cycles;
            // A band change falls back to the newest edge until a block on the new band is measured. The
            // fall-back takes the normaliser's register, the table's and the fraction's.
            @(negedge clk);
            band = 5'd13;
            repeat (3) @(negedge clk);
            #1;
            every_cycles = every_edge;
            repeat (64 + 54) @(negedge clk);
            #1;
            $display("%s normalizer_band_change (every edge %0d after the change, %0d a block later)",
                     (every_cycles == 0 && every_edge == 1) ? "PASS" : "FAIL", every_cycles, every_edge);
        end

        // HELD LOOP
        // The period is measured while the loop is held and kept when it starts, and K waits for the loop.
        begin
            logic [11:0] held_period;
            logic        held_ready, held_every, started_ready, started_every, band_ready;
            logic [11:0] started_period, band_period;
            loop_valid = 1'b0;
            rst_n = 1'b0;
            q = pattern(9, 12, 13);
            #1 rst_n = 1'b1;
            repeat (64 + 32) @(negedge clk);
            #1;
            {held_period, held_ready, held_every} = {period, period_ready, every_edge};
            loop_valid = 1'b1;
            repeat (2) @(negedge clk);
            #1;
            {started_period, started_ready, started_every} = {period, period_ready, every_edge};
            repeat (64 + 54) @(negedge clk);
            #1;
            held_every = held_every || started_every || !every_edge;
            band = 5'd14;
            repeat (2) @(negedge clk);
            #1;
            {band_period, band_ready} = {period, period_ready};
            $display("%s normalizer_held_loop (held: period %0d ready %b; started: period %0d ready %b; every edge only a block after the start %b; band change: period %0d ready %b)",
                     (held_period == 25 * 64 && held_ready && started_period == 25 * 64 && started_ready && !held_every
                      && band_period == 25 * 64 && !band_ready) ? "PASS" : "FAIL",
                     held_period, held_ready, started_period, started_ready, !held_every, band_period, band_ready);
        end
        $finish;
    end

endmodule
