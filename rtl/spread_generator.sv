// Triangle down-spread profile for the direct point and the reference accumulator.
module spread_generator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [20:0] fcw,              // 5 integer, 16 fraction bits
    output logic [15:0] direct,           // UI per cycle, 16 fraction bits
    output logic [15:0] depth
);

    localparam logic [20:0] LOW_END = 21'd1043334;   // 15.92 rounded up
    localparam logic [16:0] DEPTH_FACTOR = 17'd83886; // 0.5 % with 24 fraction bits

    logic [8:0]  step;
    logic        falling;
    logic [15:0] target_depth;
    logic [37:0] depth_product;
    logic [29:0] depth_low;
    logic [28:0] depth_high;
    logic [20:0] headroom;
    logic [24:0] profile;

    // DEPTH
    // The FCW's product with the depth factor is formed as two half products, registered with no reset so
    // that they follow the FCW through reset too, before their sum.
    always_ff @(posedge clk) begin
        depth_low  <= 30'(fcw) * 30'(DEPTH_FACTOR[8:0]);
        depth_high <= 29'(fcw) * 29'(DEPTH_FACTOR[16:9]);
    end

    assign depth_product = (38'(depth_high) << 9) + 38'(depth_low) + 38'd8388608;
    assign headroom      = (fcw > LOW_END) ? fcw - LOW_END : 21'd0;

    always_comb begin
        if (21'(depth_product[37:24]) > headroom)
            target_depth = 16'(headroom);
        else
            target_depth = 16'(depth_product[37:24]);
    end

    // PROFILE
    assign profile = depth * step + 25'd128;
    assign direct  = profile[23:8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step    <= '0;
            falling <= 1'b0;
            depth   <= '0;
        end else if (!enable) begin
            step    <= '0;
            falling <= 1'b0;
            depth   <= target_depth;
        end else begin
            // the depth changes only at the top of the frequency profile, where the spread is zero
            if (step == 9'd0)
                depth <= target_depth;

            if (!falling && step == 9'd255)
                falling <= 1'b1;
            else if (falling && step == 9'd1)
                falling <= 1'b0;
            step <= falling ? step - 9'd1 : step + 9'd1;
        end
    end

endmodule
