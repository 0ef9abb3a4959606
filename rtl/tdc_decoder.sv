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
    output logic        low_valid,
    output logic [5:0]  edge_count,     // every edge in the chain
    output logic [5:0]  falling_count,
    output logic [10:0] position_sum,   // sum of every edge's position
    output logic        newest_falling
);

    logic [47:0] clean;
    logic [46:0] rising, falling;
    logic [5:0]  rise_before, fall_before;
    logic        rise_before_valid, fall_before_valid;
    logic [46:0] edges;
    logic [5:0]  plane [0:5];       // edges in each position bit

    // POSITION MASKS
    // Bit k of an edge's position is set for the stages in MASK_k. The searches isolate the lowest
    // set bit of a vector and read its position through the masks, with no loop over the stages.
    localparam logic [46:0] MASK_0 = 47'h2AAAAAAAAAAA;
    localparam logic [46:0] MASK_1 = 47'h4CCCCCCCCCCC;
    localparam logic [46:0] MASK_2 = 47'h70F0F0F0F0F0;
    localparam logic [46:0] MASK_3 = 47'h7F00FF00FF00;
    localparam logic [46:0] MASK_4 = 47'h0000FFFF0000;
    localparam logic [46:0] MASK_5 = 47'h7FFF00000000;

    function automatic logic [6:0] first_set(input logic [46:0] vector);
        logic [46:0] lowest;
        lowest = vector & (~vector + 47'd1);
        return {|vector, |(lowest & MASK_5), |(lowest & MASK_4), |(lowest & MASK_3),
                |(lowest & MASK_2), |(lowest & MASK_1), |(lowest & MASK_0)};
    endfunction

    // Ones in a vector, by adding neighbouring fields in place. $countones simulates faster, but ABC
    // took over 15 minutes on the design with it, against under 2 with this.
    function automatic logic [5:0] ones(input logic [46:0] vector);
        logic [63:0] x;
        x = {17'd0, vector};
        x = (x & 64'h5555555555555555) + ((x >> 1) & 64'h5555555555555555);
        x = (x & 64'h3333333333333333) + ((x >> 2) & 64'h3333333333333333);
        x = (x & 64'h0F0F0F0F0F0F0F0F) + ((x >> 4) & 64'h0F0F0F0F0F0F0F0F);
        x = (x & 64'h00FF00FF00FF00FF) + ((x >> 8) & 64'h00FF00FF00FF00FF);
        x = (x & 64'h0000FFFF0000FFFF) + ((x >> 16) & 64'h0000FFFF0000FFFF);
        x = (x & 64'h00000000FFFFFFFF) + (x >> 32);
        return x[5:0];
    endfunction

    // stages beyond a position
    function automatic logic [46:0] above(input logic [5:0] position);
        return ~((47'd2 << position) - 47'd1);
    endfunction

    // BUBBLE FILTER
    // A three-tap majority removes any single flipped bit, or moves an edge by one stage when the
    // flipped bit sits next to it. The end bits have no outer neighbour and are taken as sampled.
    assign clean = {q[47], (q[45:0] & q[46:1]) | (q[46:1] & q[47:2]) | (q[45:0] & q[47:2]), q[0]};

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

    // EVERY EDGE
    // The positions add up bit by bit: bit k of the sum's terms is the count of edges in MASK_k.
    assign edges          = clean[46:0] ^ clean[47:1];
    assign edge_count     = ones(edges);
    assign falling_count  = ones(falling);
    assign plane[0]       = ones(edges & MASK_0);
    assign plane[1]       = ones(edges & MASK_1);
    assign plane[2]       = ones(edges & MASK_2);
    assign plane[3]       = ones(edges & MASK_3);
    assign plane[4]       = ones(edges & MASK_4);
    assign plane[5]       = ones(edges & MASK_5);
    assign position_sum   = 11'(plane[0]) + (11'(plane[1]) << 1) + (11'(plane[2]) << 2) + (11'(plane[3]) << 3)
                          + (11'(plane[4]) << 4) + (11'(plane[5]) << 5);
    assign newest_falling = fall_valid && (!rise_valid || fall < rise);

endmodule
