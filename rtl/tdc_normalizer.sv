// TDC period tracking and the normalised fraction of the DCO phase.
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
    output logic [9:0]  eps,                 // UI, 10 fraction bits
    output logic [11:0] period,
    output logic [15:0] reciprocal
);

    localparam int STEPS = 4;   // quotient bits per cycle

    typedef enum logic [1:0] {IDLE, DIVIDE_PERIOD, DIVIDE_RECIPROCAL} phase_t;

    logic [5:0]  block;
    logic [11:0] sum_high, sum_low;
    logic [6:0]  count_high, count_low;
    logic [11:0] next_sum_high, next_sum_low;
    logic [6:0]  next_count_high, next_count_low;

    phase_t      phase;
    logic [31:0] remainder;
    logic [15:0] divisor;
    logic [15:0] quotient;
    logic [4:0]  bit_index;
    logic        measured;
    logic [11:0] measured_period;
    logic [15:0] measured_reciprocal;

    logic [31:0] period_numerator;
    logic [15:0] period_denominator;
    logic [31:0] step_remainder;
    logic [15:0] step_quotient;
    logic [4:0]  step_index;
    logic        step_done;

    // FRACTION
    // The edge lies between samples rise and rise + 1, so the time since it is taken as
    // rise + 1.5 stages. A whole-stage estimate biases the phase by half a stage wherever it
    // sweeps, but not where the loop sits on one threshold, and that bias follows the profile.
    logic [23:0] product;
    logic [14:0] rounded;

    always_comb begin
        if (rise_valid) begin
            product = (24'(rise) * 24'd2 + 24'd3) * 24'(reciprocal);
            rounded = 15'((product + 24'd256) >> 9);
            eps = (rounded > 15'd1023) ? 10'd1023 : rounded[9:0];
        end else if (fall_valid) begin
            // no rising edge in the window: take the falling edge and half a period
            product = (24'(fall) * 24'd2 + 24'd3) * 24'(reciprocal);
            rounded = 15'((product + 24'd256) >> 9);
            eps = rounded[9:0] + 10'd512;
        end else begin
            product = '0;
            rounded = '0;
            eps = '0;
        end
    end

    // HALF PERIOD SUMS
    assign next_sum_high   = sum_high + (high_valid ? 12'(high_width) : 12'd0);
    assign next_count_high = count_high + 7'(high_valid);
    assign next_sum_low    = sum_low + (low_valid ? 12'(low_width) : 12'd0);
    assign next_count_low  = count_low + 7'(low_valid);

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

    // DIVIDER STEPS
    always_comb begin
        step_remainder = remainder;
        step_quotient  = quotient;
        step_index     = bit_index;
        step_done      = 1'b0;
        for (int k = 0; k < STEPS; k++) begin
            if (!step_done) begin
                if (step_remainder >= (32'(divisor) << step_index)) begin
                    step_remainder = step_remainder - (32'(divisor) << step_index);
                    step_quotient[step_index[3:0]] = 1'b1;
                end
                if (step_index == 0)
                    step_done = 1'b1;
                else
                    step_index = step_index - 5'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block      <= '0;
            sum_high   <= '0;
            sum_low    <= '0;
            count_high <= '0;
            count_low  <= '0;
            phase      <= IDLE;
            remainder  <= '0;
            divisor    <= '0;
            quotient   <= '0;
            bit_index  <= '0;
        end else begin
            block <= block + 6'd1;

            if (block == 6'd63) begin
                sum_high   <= '0;
                sum_low    <= '0;
                count_high <= '0;
                count_low  <= '0;
            end else begin
                sum_high   <= next_sum_high;
                sum_low    <= next_sum_low;
                count_high <= next_count_high;
                count_low  <= next_count_low;
            end

            case (phase)
                IDLE: begin
                    if (block == 6'd63 && (next_count_high != 0 || next_count_low != 0)) begin
                        phase     <= DIVIDE_PERIOD;
                        remainder <= period_numerator;
                        divisor   <= period_denominator;
                        quotient  <= '0;
                        bit_index <= 5'd15;
                    end
                end

                DIVIDE_PERIOD: begin
                    remainder <= step_remainder;
                    quotient  <= step_quotient;
                    bit_index <= step_index;
                    if (step_done) begin
                        phase     <= DIVIDE_RECIPROCAL;
                        remainder <= 32'h0100_0000;
                        divisor   <= (step_quotient > 16'd4095) ? 16'd4095
                                   : (step_quotient < 16'd257) ? 16'd257 : step_quotient;
                        quotient  <= '0;
                        bit_index <= 5'd15;
                    end
                end

                default: begin
                    remainder <= step_remainder;
                    quotient  <= step_quotient;
                    bit_index <= step_index;
                    if (step_done)
                        phase <= IDLE;
                end
            endcase
        end
    end

    // RESULTS
    // Period and reciprocal are written together at the end of the second division, so the
    // fraction never mixes an old period with a new reciprocal. The presets stand in until then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measured          <= 1'b0;
            measured_period   <= '0;
            measured_reciprocal <= '0;
        end else if (phase == DIVIDE_RECIPROCAL && step_done) begin
            measured          <= 1'b1;
            measured_period   <= divisor[11:0];
            measured_reciprocal <= step_quotient;
        end
    end

    assign period     = measured ? measured_period : preset_period;
    assign reciprocal = measured ? measured_reciprocal : preset_reciprocal;

endmodule
