// First-order sigma-delta on the fine-code fraction and the thermometer encoder. The residue is added to
// the code before the code's limits, in the same sum as the code's own terms (pll_core), so the code
// stage holds one carry chain.
module sigma_delta (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [29:0] total,       // code plus residue, 8 fraction bits, before the limits
    output logic [7:0]         residue,
    output logic [15:0]        therm,
    output logic [3:0]         sub,
    output logic [8:0]         applied      // 16 * units + sub
);

    logic [8:0]  clamped;
    logic        rail;
    logic [4:0]  units;
    logic [15:0] therm_next;

    // MODULATOR
    // The carry of the fraction goes into the whole integer before the split, so 16k + 15 plus a carry
    // becomes one more unit and not sub-units that wrap to zero. At either rail the residue holds, as
    // when the code itself is held at the rail.
    assign rail    = total < 0 || total >= 30'sd65536 + 30'sd256;
    assign clamped = (total < 0) ? 9'd0 : (total >= 30'sd65536) ? 9'd256 : 9'(total >>> 8);

    // SPLIT
    assign units = clamped[8:4];

    always_comb
        for (int k = 0; k < 16; k++)
            therm_next[k] = (units > 5'(k));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            therm   <= '0;
            sub     <= '0;
            applied <= '0;
        end else begin
            if (!rail)
                residue <= total[7:0];
            therm   <= therm_next;
            sub     <= clamped[3:0];
            applied <= clamped;
        end
    end

endmodule
