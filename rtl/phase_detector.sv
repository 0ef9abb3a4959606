// Reference phase accumulator and phase error against the counter and TDC phase.
module phase_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,      // first loop cycle, loads the reference phase
    input  logic               running,    // loop cycles after the first
    input  logic [20:0]        fcw,        // 5 integer, 16 fraction bits
    input  logic [15:0]        spread,     // subtracted from the FCW, 16 fraction bits
    input  logic [4:0]         count,
    input  logic [9:0]         eps,        // 10 fraction bits
    output logic signed [14:0] error,      // UI, 10 fraction bits, [-16, 16)
    output logic [20:0]        reference
);

    localparam logic [9:0] WRAP_LOW  = 10'd103;   // eps below 0.1 (102.4)
    localparam logic [9:0] WRAP_HIGH = 10'd921;   // eps above 0.9 (921.6)

    logic signed [14:0] previous;
    logic [14:0]        reference_now;
    logic [14:0]        phase;
    logic signed [14:0] error_count, error_minus, error_plus, chosen;
    logic [15:0]        distance_count, distance_minus, distance_plus;
    logic               near_wrap;

    function automatic logic [15:0] distance(input logic signed [14:0] a, input logic signed [14:0] b);
        logic signed [15:0] difference;
        difference = 16'(a) - 16'(b);
        distance = difference[15] ? -difference : difference;
    endfunction

    // PHASES
    assign reference_now = start ? {count, 10'd512} : 15'((reference + 21'd32) >> 6);
    assign phase = {count, eps};

    // ERROR CANDIDATES
    // count - 1 raises the error by one UI and count + 1 lowers it, wrapping modulo 32
    assign error_count = reference_now - phase;
    assign error_minus = error_count + 15'sd1024;
    assign error_plus  = error_count - 15'sd1024;

    // CONTINUITY NEAR A WRAP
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

    assign error = (start || running) ? chosen : 15'sd0;

    // REFERENCE ACCUMULATOR
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference <= '0;
            previous  <= '0;
        end else begin
            if (start)
                reference <= {count, 16'h8000} + fcw - 21'(spread);
            else if (running)
                reference <= reference + fcw - 21'(spread);
            previous <= error;
        end
    end

endmodule
