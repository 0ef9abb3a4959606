// Register port of the PLL on the reference clock.
module registers (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [3:0]         addr,
    input  logic [15:0]        wdata,
    input  logic               we,
    output logic [15:0]        rdata,
    output logic               enable,
    output logic               spread_en,
    output logic               direct_en,
    output logic               calibrate_en,
    output logic [20:0]        fcw,             // 5 integer, 16 fraction bits
    output logic               fcw_write,       // one cycle after each commit
    output logic signed [21:0] fcw_step,        // the change of that commit
    output logic [15:0]        spread_depth,    // 0.01 % of the FCW
    output logic [13:0]        track_gains,
    output logic               band_override,
    output logic [4:0]         override_band,
    input  logic               lock,
    input  logic               cal_fail,
    input  logic [3:0]         state,
    input  logic [4:0]         band,
    input  logic [15:0]        gain
);

    localparam logic [3:0] CONTROL      = 4'd0;
    localparam logic [3:0] FCW_FRACTION = 4'd1;
    localparam logic [3:0] FCW_INTEGER  = 4'd2;
    localparam logic [3:0] SPREAD       = 4'd3;
    localparam logic [3:0] LOOP         = 4'd4;
    localparam logic [3:0] STATUS       = 4'd5;
    localparam logic [3:0] BAND         = 4'd6;
    localparam logic [3:0] GAIN         = 4'd7;

    localparam logic [13:0] TRACK_GAINS = {4'd8, 3'd1, 4'd5, 3'd5};   // rho 2^-8, alpha 5/32

    logic [15:0] fraction_shadow;
    logic [20:0] fcw_next;

    assign fcw_next = {wdata[4:0], fraction_shadow};

    // WRITE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {calibrate_en, direct_en, spread_en, enable} <= 4'b1101;
            fraction_shadow <= '0;
            fcw             <= 21'd20 << 16;
            fcw_write       <= 1'b0;
            fcw_step        <= '0;
            spread_depth    <= 16'd50;
            track_gains     <= TRACK_GAINS;
            band_override   <= 1'b0;
            override_band   <= 5'd16;
        end else begin
            fcw_write <= 1'b0;
            if (we) begin
                case (addr)
                    CONTROL:      {calibrate_en, direct_en, spread_en, enable} <= wdata[3:0];
                    FCW_FRACTION: fraction_shadow <= wdata;
                    FCW_INTEGER: begin
                        fcw       <= fcw_next;
                        fcw_write <= 1'b1;
                        fcw_step  <= $signed({1'b0, fcw_next}) - $signed({1'b0, fcw});
                    end
                    SPREAD:       spread_depth <= wdata;
                    LOOP:         track_gains <= wdata[13:0];
                    BAND:         {band_override, override_band} <= {wdata[8], wdata[4:0]};
                    default:      ;
                endcase
            end
        end
    end

    // READ
    always_comb begin
        case (addr)
            CONTROL:      rdata = {12'd0, calibrate_en, direct_en, spread_en, enable};
            FCW_FRACTION: rdata = fcw[15:0];
            FCW_INTEGER:  rdata = {11'd0, fcw[20:16]};
            SPREAD:       rdata = spread_depth;
            LOOP:         rdata = {2'd0, track_gains};
            STATUS:       rdata = {8'd0, state, 2'd0, cal_fail, lock};
            BAND:         rdata = {7'd0, band_override, 3'd0, band};
            GAIN:         rdata = gain;
            default:      rdata = 16'd0;
        endcase
    end

endmodule
