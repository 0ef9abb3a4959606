// Phase error of one sampled edge against its reference phase, unwrapped by continuity near a wrap; the
// detector stage of the loop pipeline.
module phase_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,      // this edge is the loop's first
    input  logic               running,    // this edge is one of the loop's later ones
    input  logic [14:0]        offset,     // this edge's reference phase less its count, plus its sampling
                                           // delay, UI modulo 32, 10 fraction bits
    input  logic [9:0]         eps,        // 10 fraction bits
    output logic signed [14:0] error       // UI, 10 fraction bits, saturating at -16 and 16
);

    // The counter and the TDC disagree up to 0.18 UI from a wrap at ss (input delay and one stage).
    localparam logic [9:0] WRAP_LOW  = 10'd256;   // eps below 0.25
    localparam logic [9:0] WRAP_HIGH = 10'd768;   // eps above 0.75
    localparam logic signed [16:0] HALF_RANGE = 17'sd16384;   // 16 UI

    logic signed [14:0] previous;
    logic signed [14:0] error_count, error_minus, error_plus, chosen;
    logic [15:0]        distance_count, distance_minus, distance_plus;
    logic               near_wrap;
    logic signed [16:0] change;
    logic signed [1:0]  slips, slips_next;
    logic signed [16:0] unwrapped;

    // Distances are taken modulo 32 UI, like the error, so that a candidate across the wrap is not
    // preferred to the one beside the previous error.
    function automatic logic [15:0] distance(input logic signed [14:0] a, input logic signed [14:0] b);
        logic signed [14:0] difference;
        difference = a - b;
        distance = difference[14] ? 16'(-17'(difference)) : 16'(difference);
    endfunction

    // ERROR CANDIDATES
    // The error is the reference phase less the phase {count, eps} less the dither delay, which was
    // formed into the offset the stage before. count - 1 raises the error by one UI and count + 1 lowers
    // it, wrapping modulo 32.
    assign error_count = offset - {5'd0, eps};
    assign error_minus = error_count + 15'sd1024;
    assign error_plus  = error_count - 15'sd1024;

    // CONTINUITY NEAR A WRAP
    // The counter and the TDC disagree where the sampled fraction wraps, so the zone is read before
    // the dither is taken out.
    assign near_wrap = (eps < WRAP_LOW) || (eps > WRAP_HIGH);
    assign distance_count = distance(error_count, previous);
    assign distance_minus = distance(error_minus, previous);
    assign distance_plus  = distance(error_plus, previous);

    always_comb begin
        chosen = error_count;
        if (running && near_wrap) begin
            if (distance_minus < distance_count && distance_minus <= distance_plus)
                chosen = error_minus;
            else if (distance_plus < distance_count)
                chosen = error_plus;
        end
    end

    // SLIPS
    // A wrap of the chosen error between two cycles is a whole 32 UI slip. One slip either way is
    // counted and the error is held at its end of the range, so that a frequency error the loop
    // cannot follow keeps its sign instead of wrapping. The count only falls back when the phase
    // returns through the same wrap.
    assign change = 17'(chosen) - 17'(previous);

    always_comb begin
        slips_next = slips;
        if (change < -HALF_RANGE && slips != 2'sd1)
            slips_next = slips + 2'sd1;
        else if (change >= HALF_RANGE && slips != -2'sd1)
            slips_next = slips - 2'sd1;
        if (!running)
            slips_next = 2'sd0;
    end

    assign unwrapped = 17'(chosen) + 17'(slips_next) * 17'sd32768;

    always_comb begin
        if (!(start || running))
            error = 15'sd0;
        else if (unwrapped >= HALF_RANGE)
            error = 15'sd16383;
        else if (unwrapped < -HALF_RANGE)
            error = -15'sd16384;
        else
            error = 15'(unwrapped);
    end

    // HISTORY
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            slips    <= '0;
        end else begin
            previous <= (start || running) ? chosen : 15'sd0;
            slips    <= slips_next;
        end
    end

endmodule
