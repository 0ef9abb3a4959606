// TDC decoder edges with bubbles, and the normaliser's period, reciprocal and fraction.
`timescale 1ns/1ps

module tdc_tb;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic [47:0] q;
    logic [5:0]  rise, fall, high_width, low_width;
    logic        rise_valid, fall_valid, high_valid, low_valid;
    logic [9:0]  eps;
    logic [11:0] period;
    logic [15:0] reciprocal;
    int          misses, bubble_cases;

    tdc_decoder decoder (.q, .rise, .rise_valid, .fall, .fall_valid, .high_width, .high_valid,
                         .low_width, .low_valid);
    tdc_normalizer normalizer (.clk, .rst_n, .preset_period(12'd1920), .preset_reciprocal(16'd8738),
                               .rise, .rise_valid, .fall, .fall_valid, .high_width, .high_valid,
                               .low_width, .low_valid, .eps, .period, .reciprocal);

    always #10 clk = !clk;

    // ckv seen along the chain: rising edge between samples rise_at and rise_at + 1
    function automatic logic [47:0] pattern(input int rise_at, input int high, input int low);
        int position;
        for (int i = 0; i < 48; i++) begin
            position = (i - rise_at - 1 + 10 * (high + low)) % (high + low);
            pattern[i] = (position >= low);
        end
    endfunction

    task automatic expect_value(input string label, input int got, input int want, input int tolerance);
        if (got > want + tolerance || got < want - tolerance) begin
            misses++;
            $display("MISS %s: %0d, expected %0d", label, got, want);
        end
    endtask

    initial begin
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
        repeat (64 + 12) @(posedge clk);
        #1;
        expect_value("normalizer_period", period, 25 * 64, 0);
        expect_value("normalizer_reciprocal", reciprocal, (1 << 24) / (25 * 64), 1);
        expect_value("normalizer_eps", eps, ((9 * 2 + 3) * 1024 + 25) / 50, 1);

        // one polarity only: a window that holds a single low half-period of 20 stages
        q = '1;
        q[29:10] = '0;
        repeat (2 * 64 + 12) @(posedge clk);
        #1;
        expect_value("normalizer_one_polarity", period, 40 * 64, 0);

        $display("%s tdc_decoder_and_normalizer (%0d misses, %0d bubble cases)", misses == 0 ? "PASS" : "FAIL",
                 misses, bubble_cases);
        $finish;
    end

endmodule
