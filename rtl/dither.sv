// Sampling dither of the TDC: a 16-bit LFSR picks the fs delay of every next edge.
module dither #(
    parameter logic [15:0] SEED = 16'hACE1
) (
    input  logic       clk,        // fs
    input  logic       rst_n,
    output logic [3:0] code,       // dither lines, delay of the next fs edge in sixteenths of a stage
    output logic [3:0] current     // delay of the edge whose samples are being decoded
);

    logic [15:0] lfsr, next;

    // FOUR SHIFTS A CYCLE
    // x^16 + x^14 + x^13 + x^11 + 1, advanced four bits at a time so that successive codes share no bits.
    function automatic logic [15:0] advance(input logic [15:0] value);
        for (int k = 0; k < 4; k++)
            value = {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
        return value;
    endfunction

    assign next = advance(lfsr);

    // The lines stay at 0 through reset, so the first loop edge is sampled undelayed.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lfsr    <= SEED;
            code    <= '0;
            current <= '0;
        end else begin
            lfsr    <= next;
            code    <= next[3:0];
            current <= code;
        end

endmodule
