// TDC period tracking and the normalised fraction of the DCO phase, from the newest edge or every edge.
module tdc_normalizer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] preset_period,       // stages, 6 fraction bits
    input  logic [15:0] preset_reciprocal,   // 1/stages, 18 fraction bits
    input  logic [5:0]  rise,
    input  logic        rise_valid,
    input  logic [5:0]  fall,
    input  logic        fall_valid,
    input  logic [5:0]  high_width,
    input  logic        high_valid,
    input  logic [5:0]  low_width,
    input  logic        low_valid,
    input  logic [5:0]  edge_count,
    input  logic [5:0]  falling_count,
    input  logic [10:0] position_sum,
    input  logic        newest_falling,
    input  logic [20:0] fcw,                 // reference path's FCW less the spread, 16 fraction bits
    input  logic [4:0]  band,
    output logic [9:0]  eps,                 // UI, 10 fraction bits
    output logic [11:0] period,
    output logic [15:0] reciprocal,
    output logic        every_edge           // eps averages every edge in the chain
);

    localparam int STEPS     = 2;    // quotient bits per cycle
    localparam int FILTER    = 4;    // K and the duty offset move 1/16 of the way each block
    localparam int MAX_EDGES = 15;

    typedef enum logic [2:0] {IDLE, DIVIDE_PERIOD, DIVIDE_RECIPROCAL, DIVIDE_HIGH, UPDATE, DIVIDE_K} phase_t;

    logic [5:0]  block;
    logic [11:0] sum_high, sum_low;
    logic [6:0]  count_high, count_low;
    logic [26:0] fcw_sum;
    logic [11:0] next_sum_high, next_sum_low;
    logic [6:0]  next_count_high, next_count_low;
    logic [26:0] next_fcw_sum;
    logic [4:0]  band_previous;
    logic        band_changed;

    phase_t      phase;
    logic [41:0] remainder;
    logic [23:0] divisor;
    logic [24:0] quotient;
    logic [5:0]  bit_index;
    logic [41:0] step_remainder;
    logic [24:0] step_quotient;
    logic [5:0]  step_index;
    logic        step_done;

    logic [31:0] period_numerator;
    logic [15:0] period_denominator;
    logic [11:0] block_period;
    logic [26:0] block_fcw;
    logic [11:0] block_high;
    logic        block_both;
    logic [11:0] block_sum_high;
    logic [6:0]  block_count_high;
    logic [15:0] clamped_period;

    logic        measured;
    logic [11:0] measured_period;
    logic [15:0] measured_reciprocal;

    logic        seeded;            // K has a value measured on this band
    logic        k_ready;           // and its reciprocal
    logic        every_ready;       // and the reciprocal of this cycle's period
    logic [21:0] k_period;           // reference period in stages, 10 fraction bits
    logic signed [15:0] duty;        // high time less half the period, stages, 10 fraction bits
    logic [24:0] k_reciprocal;       // 1/K, 30 fraction bits, for K down to 64 stages
    logic [15:0] every_reciprocal;
    logic [40:0] k_product;
    logic [21:0] k_block;
    logic signed [23:0] k_step;
    logic signed [16:0] duty_block;
    logic signed [17:0] duty_step;
    logic [21:0] k_next;             // K after this block's update, seeded by the first block
    logic signed [15:0] duty_next;
    logic [45:0] reciprocal_product;

    logic [15:0] one_reciprocal;
    logic [23:0] one_product;
    logic [14:0] one_rounded;
    logic [9:0]  one_eps;
    logic signed [23:0] every_stages;
    logic [20:0] per_edge;           // 1/(N P), 24 fraction bits
    logic signed [8:0]  half_periods;   // F - 2 sum m
    logic [7:0]  whole_periods;      // sum of m_j
    logic [20:0] inverse_count;
    logic signed [46:0] every_mean;     // 34 fraction bits
    logic [9:0]  every_eps;
    logic        every_usable;

    // RESTORING DIVIDER
    always_comb begin
        step_remainder = remainder;
        step_quotient  = quotient;
        step_index     = bit_index;
        step_done      = 1'b0;
        for (int k = 0; k < STEPS; k++) begin
            if (!step_done) begin
                // the shifted divisor is compared in 48 bits, since it can pass the remainder's 42
                if (48'(step_remainder) >= (48'(divisor) << step_index)) begin
                    step_remainder = 42'(48'(step_remainder) - (48'(divisor) << step_index));
                    step_quotient[step_index[4:0]] = 1'b1;
                end
                if (step_index == 0)
                    step_done = 1'b1;
                else
                    step_index = step_index - 6'd1;
            end
        end
    end

    // HALF PERIOD SUMS
    assign next_sum_high   = sum_high + (high_valid ? 12'(high_width) : 12'd0);
    assign next_count_high = count_high + 7'(high_valid);
    assign next_sum_low    = sum_low + (low_valid ? 12'(low_width) : 12'd0);
    assign next_count_low  = count_low + 7'(low_valid);
    assign next_fcw_sum    = fcw_sum + 27'(fcw);

    // A band change starts a new block, and every edge waits for a period measured on the new band.
    assign band_changed = band != band_previous;

    // PERIOD FROM THE BLOCK
    always_comb begin
        if (next_count_high != 0 && next_count_low != 0) begin
            period_numerator   = 32'((20'(next_sum_high) * 20'(next_count_low)
                                    + 20'(next_sum_low) * 20'(next_count_high)) << 6);
            period_denominator = 16'(next_count_high) * 16'(next_count_low);
        end else if (next_count_high != 0) begin
            period_numerator   = 32'(next_sum_high) << 7;
            period_denominator = 16'(next_count_high);
        end else begin
            period_numerator   = 32'(next_sum_low) << 7;
            period_denominator = 16'(next_count_low);
        end
    end

    assign clamped_period = (step_quotient[15:0] > 16'd4095) ? 16'd4095
                          : (step_quotient[15:0] < 16'd257) ? 16'd257 : step_quotient[15:0];

    // FILTER STEP
    // K = P (FCW - s) does not move with the spread, so it can be filtered over about 1024 cycles.
    assign k_product  = 41'(block_period) * 41'(block_fcw);           // 6 + 22 fraction bits
    assign k_block    = 22'(k_product >> 18);
    assign k_step     = $signed({2'b0, k_block}) - $signed({2'b0, k_period});
    assign duty_block = $signed({1'b0, block_high, 4'd0}) - $signed({2'b0, block_period, 3'd0});
    assign duty_step  = 18'(duty_block) - 18'(duty);
    assign k_next     = seeded ? 22'($signed({2'b0, k_period}) + (k_step >>> FILTER)) : k_block;
    assign duty_next  = seeded ? 16'($signed(18'(duty)) + (duty_step >>> FILTER)) : 16'(duty_block);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block         <= '0;
            sum_high      <= '0;
            sum_low       <= '0;
            count_high    <= '0;
            count_low     <= '0;
            fcw_sum       <= '0;
            band_previous <= '0;
            phase         <= IDLE;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            bit_index     <= '0;
            block_period  <= '0;
            block_fcw     <= '0;
            block_high    <= '0;
            block_both    <= 1'b0;
            block_sum_high   <= '0;
            block_count_high <= '0;
            seeded        <= 1'b0;
            k_ready       <= 1'b0;
            k_period      <= '0;
            duty          <= '0;
            k_reciprocal  <= '0;
        end else begin
            band_previous <= band;
            block <= band_changed ? 6'd0 : block + 6'd1;

            if (block == 6'd63 || band_changed) begin
                sum_high   <= '0;
                sum_low    <= '0;
                count_high <= '0;
                count_low  <= '0;
                fcw_sum    <= '0;
            end else begin
                sum_high   <= next_sum_high;
                sum_low    <= next_sum_low;
                count_high <= next_count_high;
                count_low  <= next_count_low;
                fcw_sum    <= next_fcw_sum;
            end

            // every division advances here, and a state that starts the next one overrides it below
            if (phase != IDLE) begin
                remainder <= step_remainder;
                quotient  <= step_quotient;
                bit_index <= step_index;
            end

            case (phase)
                IDLE: begin
                    if (block == 6'd63 && !band_changed && (next_count_high != 0 || next_count_low != 0)) begin
                        phase      <= DIVIDE_PERIOD;
                        remainder  <= 42'(period_numerator);
                        divisor    <= 24'(period_denominator);
                        quotient   <= '0;
                        bit_index  <= 6'd15;
                        block_fcw  <= next_fcw_sum;
                        block_both <= next_count_high != 0 && next_count_low != 0;
                        block_sum_high   <= next_sum_high;
                        block_count_high <= next_count_high;
                    end
                end

                DIVIDE_PERIOD: begin
                    if (step_done) begin
                        block_period <= clamped_period[11:0];
                        phase     <= DIVIDE_RECIPROCAL;
                        remainder <= 42'h100_0000;
                        divisor   <= 24'(clamped_period);
                        quotient  <= '0;
                        bit_index <= 6'd15;
                    end
                end

                DIVIDE_RECIPROCAL: begin
                    // one polarity alone gives no duty offset, so K waits for a block with both
                    if (step_done) begin
                        if (block_both)
                            phase <= DIVIDE_HIGH;
                        else
                            phase <= IDLE;
                        remainder <= 42'(block_sum_high) << 6;
                        divisor   <= 24'(block_count_high);
                        quotient  <= '0;
                        bit_index <= 6'd15;
                    end
                end

                DIVIDE_HIGH: begin
                    if (step_done) begin
                        block_high <= step_quotient[11:0];
                        phase      <= UPDATE;
                    end
                end

                UPDATE: begin
                    k_period  <= k_next;
                    duty      <= duty_next;
                    seeded    <= 1'b1;
                    phase     <= DIVIDE_K;
                    remainder <= 42'h100_0000_0000;
                    divisor   <= 24'(k_next);
                    quotient  <= '0;
                    bit_index <= 6'd24;
                end

                default: begin
                    if (step_done) begin
                        k_reciprocal <= step_quotient;
                        k_ready      <= 1'b1;
                        phase        <= IDLE;
                    end
                end
            endcase

            // a band change voids the filtered period, and whatever division is under way
            if (band_changed) begin
                seeded  <= 1'b0;
                k_ready <= 1'b0;
                phase   <= IDLE;
            end
        end
    end

    // RESULTS
    // Period and reciprocal are written together at the end of their second division, so the
    // fraction never mixes an old period with a new reciprocal. The presets stand in until then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measured            <= 1'b0;
            measured_period     <= '0;
            measured_reciprocal <= '0;
        end else if (phase == DIVIDE_RECIPROCAL && step_done && !band_changed) begin
            measured            <= 1'b1;
            measured_period     <= block_period;
            measured_reciprocal <= step_quotient[15:0];
        end
    end

    // This cycle's 1/P = (FCW - s) / K, registered, since the spread moves it by little in a cycle.
    assign reciprocal_product = 46'(fcw) * 46'(k_reciprocal);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            every_reciprocal <= '0;
            every_ready      <= 1'b0;
        end else begin
            every_reciprocal <= (reciprocal_product >> 28) > 46'hffff ? 16'hffff : 16'(reciprocal_product >> 28);
            every_ready      <= k_ready && !band_changed;
        end

    assign period         = measured ? measured_period : preset_period;
    assign one_reciprocal = measured ? measured_reciprocal : preset_reciprocal;
    assign reciprocal     = every_ready ? every_reciprocal : one_reciprocal;

    // NEWEST EDGE
    // The edge lies between samples rise and rise + 1, so the time since it is taken as
    // rise + 1.5 stages. With no rising edge in the window the falling edge and half a period serve.
    always_comb begin
        if (rise_valid) begin
            one_product = (24'(rise) * 24'd2 + 24'd3) * 24'(one_reciprocal);
            one_rounded = 15'((one_product + 24'd256) >> 9);
            one_eps = (one_rounded > 15'd1023) ? 10'd1023 : one_rounded[9:0];
        end else if (fall_valid) begin
            one_product = (24'(fall) * 24'd2 + 24'd3) * 24'(one_reciprocal);
            one_rounded = 15'((one_product + 24'd256) >> 9);
            one_eps = one_rounded[9:0] + 10'd512;
        end else begin
            one_product = '0;
            one_rounded = '0;
            one_eps = '0;
        end
    end

    // EVERY EDGE
    // Edge j from the newest, at p_j + 1.5 stages, is unwrapped by its m_j whole periods and, when
    // falling, by the high time P/2 + duty. The mean over the N edges, in UI, is
    //     ((sum p + 1.5 N + F duty) / P + F/2 - sum m) / N
    // where F edges fall and sum m is floor(N^2 / 4) from a rising newest edge, floor((N-1)^2 / 4)
    // from a falling one. 1/(N P) is formed beside the sum of positions, so that a single multiply
    // follows the adder tree.
    assign every_stages  = $signed({3'b0, position_sum, 10'd0}) + $signed(24'(edge_count) * 24'd1536)
                         + 24'($signed({1'b0, falling_count}) * duty);
    assign whole_periods = newest_falling ? (8'(edge_count - 6'd1) * 8'(edge_count - 6'd1)) >> 2
                                          : (8'(edge_count) * 8'(edge_count)) >> 2;
    assign half_periods  = $signed({3'b0, falling_count}) - $signed({whole_periods, 1'b0});
    assign per_edge      = 21'((37'(inverse_count) * 37'(reciprocal)) >> 14);
    assign every_mean    = 47'(every_stages * $signed({1'b0, per_edge}))
                         + 47'($signed(half_periods) * $signed({1'b0, inverse_count, 13'd0}));
    assign every_eps     = every_mean[33:24];
    assign every_usable  = every_ready && edge_count != 0 && edge_count <= 6'(MAX_EDGES);

    always_comb
        case (edge_count)
            6'd1:    inverse_count = 21'd1048576;
            6'd2:    inverse_count = 21'd524288;
            6'd3:    inverse_count = 21'd349525;
            6'd4:    inverse_count = 21'd262144;
            6'd5:    inverse_count = 21'd209715;
            6'd6:    inverse_count = 21'd174763;
            6'd7:    inverse_count = 21'd149797;
            6'd8:    inverse_count = 21'd131072;
            6'd9:    inverse_count = 21'd116508;
            6'd10:   inverse_count = 21'd104858;
            6'd11:   inverse_count = 21'd95325;
            6'd12:   inverse_count = 21'd87381;
            6'd13:   inverse_count = 21'd80660;
            6'd14:   inverse_count = 21'd74898;
            6'd15:   inverse_count = 21'd69905;
            default: inverse_count = 21'd0;
        endcase

    assign eps        = every_usable ? every_eps : one_eps;
    assign every_edge = every_usable;

endmodule
