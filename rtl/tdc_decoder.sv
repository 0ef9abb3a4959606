// Bubble-tolerant edge search on the sampled TDC chain.
module tdc_decoder (
    input  logic [47:0] q,
    output logic [5:0]  rise,
    output logic        rise_valid,
    output logic [5:0]  fall,
    output logic        fall_valid,
    output logic [5:0]  high_width,   // most recent falling edge to the older rising edge
    output logic        high_valid,
    output logic [5:0]  low_width,    // most recent rising edge to the older falling edge
    output logic        low_valid
);

    logic [47:0] clean;
    logic [46:0] rising, falling;
    logic [5:0]  rise_before, fall_before;
    logic        rise_before_valid, fall_before_valid;

    function automatic logic [6:0] first_set(input logic [46:0] vector);
        first_set = 7'd0;
        for (int i = 46; i >= 0; i--)
            if (vector[i]) first_set = {1'b1, 6'(i)};
    endfunction

    function automatic logic [46:0] above(input logic [5:0] position);
        for (int i = 0; i < 47; i++)
            above[i] = (i > position);
    endfunction

    // BUBBLE FILTER
    // A three-tap majority removes any single flipped bit, or moves an edge by one stage when the
    // flipped bit sits next to it. The end bits have no outer neighbour and are taken as sampled.
    always_comb begin
        clean[0]  = q[0];
        clean[47] = q[47];
        for (int i = 1; i < 47; i++)
            clean[i] = (q[i-1] & q[i]) | (q[i] & q[i+1]) | (q[i-1] & q[i+1]);
    end

    // EDGE VECTORS
    assign rising  = clean[46:0] & ~clean[47:1];
    assign falling = ~clean[46:0] & clean[47:1];

    // MOST RECENT EDGES
    assign {rise_valid, rise} = first_set(rising);
    assign {fall_valid, fall} = first_set(falling);

    // HALF PERIODS
    assign {rise_before_valid, rise_before} = first_set(rising & above(fall));
    assign {fall_before_valid, fall_before} = first_set(falling & above(rise));

    assign high_valid = fall_valid & rise_before_valid;
    assign high_width = rise_before - fall;
    assign low_valid  = rise_valid & fall_before_valid;
    assign low_width  = fall_before - rise;

endmodule
