// TDC period tracking: the period and its reciprocal from the half periods, K = P (FCW - s) filtered, and
// this cycle's 1/P = (FCW - s) / K for the every-edge mean.
module tdc_normalizer (
    input  logic        clk,
    input  logic        rst_n,               // the sampling clock's own reset, not the loop's
    input  logic [11:0] preset_period,       // stages, 6 fraction bits
    input  logic [15:0] preset_reciprocal,   // 1/stages, 18 fraction bits
    input  logic [5:0]  high_width,          // the edge search's half periods, registered at the end of stage 1
    input  logic        high_valid,
    input  logic [5:0]  low_width,
    input  logic        low_valid,
    input  logic [20:0] fcw,                 // FCW less the spread of the same edge, 16 fraction bits
    input  logic [20:0] fcw_ahead,           // the same for the edge two cycles after the one that stage 1 decodes
    input  logic [4:0]  band,
    input  logic        sample_valid,        // the stage 1 registers hold an edge's half periods
    input  logic        loop_valid,          // and the FCW of a running loop
    output logic        period_ready,        // period measured on this band
    output logic [11:0] period,
    output logic [15:0] one_reciprocal,      // measured or preset 1/P, for the newest edge
    output logic [15:0] reciprocal,          // 1/P of the edge whose samples stage 1 decodes
    output logic        every_ready,         // reciprocal follows the spread on a K measured on this band
    output logic signed [15:0] duty          // high time less half the period, stages, 10 fraction bits
);

    localparam int STEPS     = 2;    // quotient bits per cycle
    localparam int FILTER    = 4;    // K and the duty offset move 1/16 of the way each block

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
    logic        loop_previous;
    logic        restart;

    phase_t      phase;
    logic [21:0] remainder;         // partial remainder, below the divisor
    logic [21:0] divisor;
    logic [41:0] numerator;         // the numerator's bits still to come, the next one on top
    logic [24:0] quotient;
    logic [5:0]  bit_index;
    logic [21:0] step_remainder;
    logic [41:0] step_numerator;
    logic [22:0] trial;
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
    logic [21:0] k_period;           // reference period in stages, 10 fraction bits
    logic [24:0] k_reciprocal;       // 1/K, 30 fraction bits, for K down to 64 stages
    logic [15:0] every_reciprocal;
    logic [25:0] k_low;              // half products of the block's period and FCW sum
    logic [24:0] k_high;
    logic [21:0] k_block;            // their sum, registered
    logic signed [23:0] k_step;
    logic signed [16:0] duty_block;
    logic signed [17:0] duty_step;
    logic [21:0] k_next;             // K after this block's update, seeded by the first block
    logic signed [15:0] duty_next;

    logic [35:0] reciprocal_low, reciprocal_high;   // partial products of (FCW - s) and 1/K
    logic [45:0] reciprocal_product;
    logic        product_ready;      // the half products hold a measured K

    logic        division_start;
    logic        block_start, period_done, reciprocal_done, high_done;
    logic [1:0]  operands_moved;     // block_period or block_fcw loaded one and two edges ago
    logic        divider_clk, divisor_clk, block_clk, measured_clk, filter_clk, product_clk;

    // RESTORING DIVIDER
    // Shift and subtract: each step brings the numerator's next bit into the partial remainder and takes
    // the divisor out where it fits, so a step is one compare and subtract as wide as the divisor.
    always_comb begin
        step_remainder = remainder;
        step_numerator = numerator;
        step_quotient  = quotient;
        step_index     = bit_index;
        step_done      = 1'b0;
        trial          = '0;
        for (int k = 0; k < STEPS; k++) begin
            if (!step_done) begin
                trial = {step_remainder, step_numerator[41]};
                step_numerator = step_numerator << 1;
                if (trial >= 23'(divisor)) begin
                    step_remainder = 22'(trial - 23'(divisor));
                    step_quotient  = {step_quotient[23:0], 1'b1};
                end else begin
                    step_remainder = 22'(trial);
                    step_quotient  = {step_quotient[23:0], 1'b0};
                end
                if (step_index == 0)
                    step_done = 1'b1;
                else
                    step_index = step_index - 6'd1;
            end
        end
    end

    // Start of a division of a 42-bit numerator for the quotient bits top down to 0: the bits above top
    // go into the partial remainder, which must then lie below the divisor, and the rest wait on top of
    // the numerator register. The divisor is loaded beside it, on its own clock.
    task automatic begin_division(input logic [41:0] value, input logic [5:0] top);
        remainder <= 22'(value >> (top + 6'd1));
        numerator <= value << (6'd41 - top);
        quotient  <= '0;
        bit_index <= top;
    endtask

    // HALF PERIOD SUMS
    assign next_sum_high   = sum_high + (high_valid ? 12'(high_width) : 12'd0);
    assign next_count_high = count_high + 7'(high_valid);
    assign next_sum_low    = sum_low + (low_valid ? 12'(low_width) : 12'd0);
    assign next_count_low  = count_low + 7'(low_valid);
    assign next_fcw_sum    = fcw_sum + 27'(fcw);

    // A band change starts a new block, and every edge waits for a period measured on the new band. The
    // cycles before the stage 1 registers hold an edge count as a band change. The period is measured
    // while the loop is held, so the loop starts on a period measured on its band. K needs the FCW of a
    // running loop, so it waits for the loop, whose first edge starts a new block.
    assign band_changed = band != band_previous || !sample_valid;
    assign restart      = band_changed || (loop_valid && !loop_previous);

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
    // The block's period and FCW sum stand for dozens of cycles before the update, so their product is
    // formed as two half products (6 + 22 fraction bits) and their sum, each registered.
    always_ff @(posedge product_clk) begin
        k_low   <= 26'(block_period) * 26'(block_fcw[13:0]);
        k_high  <= 25'(block_period) * 25'(block_fcw[26:14]);
        k_block <= 22'(((41'(k_high) << 14) + 41'(k_low)) >> 18);
    end

    // K = P (FCW - s) does not move with the spread, so it can be filtered over about 1024 cycles.
    assign k_step     = $signed({2'b0, k_block}) - $signed({2'b0, k_period});
    assign duty_block = $signed({1'b0, block_high, 4'd0}) - $signed({2'b0, block_period, 3'd0});
    assign duty_step  = 18'(duty_block) - 18'(duty);
    assign k_next     = seeded ? 22'($signed({2'b0, k_period}) + (k_step >>> FILTER)) : k_block;
    assign duty_next  = seeded ? 16'($signed(18'(duty)) + (duty_step >>> FILTER)) : 16'(duty_block);

    // CLOCK GATES
    // The products follow block_period and block_fcw on the two edges after either loads.
    assign division_start  = phase == IDLE && block == 6'd63 && !restart
                             && (next_count_high != 0 || next_count_low != 0);
    assign block_start     = phase == IDLE && block == 6'd63;
    assign period_done     = phase == DIVIDE_PERIOD && step_done;
    assign reciprocal_done = phase == DIVIDE_RECIPROCAL && step_done;
    assign high_done       = phase == DIVIDE_HIGH && step_done;

    clock_gate divider_gate (.clk, .enable(phase != IDLE || block == 6'd63), .gated_clk(divider_clk));
    clock_gate divisor_gate (.clk, .enable(block_start || period_done || reciprocal_done || phase == UPDATE),
                             .gated_clk(divisor_clk));
    clock_gate block_gate (.clk, .enable(block_start || period_done || high_done), .gated_clk(block_clk));
    clock_gate measured_gate (.clk, .enable(reciprocal_done), .gated_clk(measured_clk));
    clock_gate filter_gate (.clk, .enable(phase == UPDATE || (phase == DIVIDE_K && step_done) || band_changed
                                          || !loop_valid), .gated_clk(filter_clk));
    clock_gate product_gate (.clk, .enable(operands_moved != 2'b00), .gated_clk(product_clk));

    // BLOCK SUMS AND PHASE
    // operands_moved is reset to all ones so that the products take the reset operands on the first two edges.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block          <= '0;
            sum_high       <= '0;
            sum_low        <= '0;
            count_high     <= '0;
            count_low      <= '0;
            fcw_sum        <= '0;
            band_previous  <= '0;
            loop_previous  <= 1'b0;
            phase          <= IDLE;
            operands_moved <= 2'b11;
        end else begin
            band_previous <= band;
            loop_previous <= loop_valid;
            block <= restart ? 6'd0 : block + 6'd1;
            operands_moved <= {operands_moved[0], block_start || period_done};

            if (block == 6'd63 || restart) begin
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

            case (phase)
                IDLE:
                    if (division_start)
                        phase <= DIVIDE_PERIOD;
                DIVIDE_PERIOD:
                    if (step_done)
                        phase <= DIVIDE_RECIPROCAL;
                // one polarity alone gives no duty offset, so K waits for a block with both
                DIVIDE_RECIPROCAL:
                    if (step_done && block_both && loop_valid)
                        phase <= DIVIDE_HIGH;
                    else if (step_done)
                        phase <= IDLE;
                DIVIDE_HIGH:
                    if (step_done)
                        phase <= UPDATE;
                UPDATE:
                    phase <= DIVIDE_K;
                default:
                    if (step_done)
                        phase <= IDLE;
            endcase

            // a new block voids whatever division is under way
            if (restart)
                phase <= IDLE;
        end
    end

    // DIVIDER
    // Every division advances here, and a state that starts the next one overrides it below.
    always_ff @(posedge divider_clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            bit_index <= '0;
        end else begin
            if (phase != IDLE) begin
                remainder <= step_remainder;
                numerator <= step_numerator;
                quotient  <= step_quotient;
                bit_index <= step_index;
            end

            case (phase)
                IDLE:
                    if (division_start)
                        begin_division(42'(period_numerator), 6'd15);
                DIVIDE_PERIOD:
                    if (step_done)
                        begin_division(42'h100_0000, 6'd15);
                DIVIDE_RECIPROCAL:
                    if (step_done)
                        begin_division(42'(block_sum_high) << 6, 6'd15);
                UPDATE:
                    begin_division(42'h100_0000_0000, 6'd24);
                default: ;
            endcase
        end
    end

    always_ff @(posedge divisor_clk or negedge rst_n) begin
        if (!rst_n)
            divisor <= '0;
        else
            case (phase)
                IDLE:
                    if (division_start)
                        divisor <= 22'(period_denominator);
                DIVIDE_PERIOD:
                    if (step_done)
                        divisor <= 22'(clamped_period);
                DIVIDE_RECIPROCAL:
                    if (step_done)
                        divisor <= 22'(block_count_high);
                UPDATE:
                    divisor <= k_next;
                default: ;
            endcase
    end

    // BLOCK REGISTERS
    always_ff @(posedge block_clk or negedge rst_n) begin
        if (!rst_n) begin
            block_period     <= '0;
            block_fcw        <= '0;
            block_high       <= '0;
            block_both       <= 1'b0;
            block_sum_high   <= '0;
            block_count_high <= '0;
        end else begin
            if (division_start) begin
                block_fcw        <= next_fcw_sum;
                block_both       <= next_count_high != 0 && next_count_low != 0;
                block_sum_high   <= next_sum_high;
                block_count_high <= next_count_high;
            end
            if (period_done)
                block_period <= clamped_period[11:0];
            if (high_done)
                block_high <= step_quotient[11:0];
        end
    end

    // FILTERED K AND DUTY
    always_ff @(posedge filter_clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded       <= 1'b0;
            k_ready      <= 1'b0;
            k_period     <= '0;
            duty         <= '0;
            k_reciprocal <= '0;
        end else begin
            if (phase == UPDATE) begin
                k_period <= k_next;
                duty     <= duty_next;
                seeded   <= 1'b1;
            end
            if (phase == DIVIDE_K && step_done) begin
                k_reciprocal <= step_quotient;
                k_ready      <= 1'b1;
            end
            if (band_changed || !loop_valid) begin
                seeded  <= 1'b0;
                k_ready <= 1'b0;
            end
        end
    end

    // RESULTS
    // Period and reciprocal are written together at the end of their second division, so the
    // fraction never mixes an old period with a new reciprocal. The presets stand in until then, and
    // the last band's period until the first block on a new band.
    always_ff @(posedge measured_clk or negedge rst_n) begin
        if (!rst_n) begin
            measured            <= 1'b0;
            measured_period     <= '0;
            measured_reciprocal <= '0;
        end else if (phase == DIVIDE_RECIPROCAL && step_done && !restart) begin
            measured            <= 1'b1;
            measured_period     <= block_period;
            measured_reciprocal <= step_quotient[15:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            period_ready <= 1'b0;
        else if (band_changed)
            period_ready <= 1'b0;
        else if (reciprocal_done && !restart)
            period_ready <= 1'b1;

    // 1/P = (FCW - s) / K moves every cycle with the spread, so it is formed for every edge, as two
    // half products registered before their sum. fcw_ahead is the FCW less the spread of the edge that
    // the sum's register serves.
    assign reciprocal_product = (46'(reciprocal_high) << 11) + 46'(reciprocal_low);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reciprocal_low   <= '0;
            reciprocal_high  <= '0;
            every_reciprocal <= '0;
            product_ready    <= 1'b0;
            every_ready      <= 1'b0;
        end else begin
            reciprocal_low   <= 36'(fcw_ahead[10:0]) * 36'(k_reciprocal);
            reciprocal_high  <= 36'(fcw_ahead[20:11]) * 36'(k_reciprocal);
            every_reciprocal <= (reciprocal_product >> 28) > 46'hffff ? 16'hffff : 16'(reciprocal_product >> 28);
            product_ready    <= k_ready && !band_changed && loop_valid;
            every_ready      <= product_ready && !band_changed && loop_valid;
        end

    assign period         = measured ? measured_period : preset_period;
    assign one_reciprocal = measured ? measured_reciprocal : preset_reciprocal;
    assign reciprocal     = every_ready ? every_reciprocal : one_reciprocal;

endmodule
