// First-order sigma-delta on the fine-code fraction and the thermometer encoder.
module sigma_delta (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [16:0] code,        // 9 integer, 8 fraction bits, 0 to 256
    output logic [15:0] therm,
    output logic [3:0]  sub,
    output logic [8:0]  applied      // 16 * units + sub
);

    logic [7:0] residue;
    logic [8:0] sum;
    logic [9:0] whole;
    logic [8:0] clamped;
    logic [4:0] units;
    logic [15:0] therm_next;

    // MODULATOR
    // The carry goes into the whole integer before the split, so 16k + 15 plus a carry
    // becomes one more unit and not sub-units that wrap to zero.
    assign sum     = {1'b0, residue} + {1'b0, code[7:0]};
    assign whole   = {1'b0, code[16:8]} + 10'(sum[8]);
    assign clamped = (whole > 10'd256) ? 9'd256 : whole[8:0];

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
            residue <= sum[7:0];
            therm   <= therm_next;
            sub     <= clamped[3:0];
            applied <= clamped;
        end
    end

endmodule
