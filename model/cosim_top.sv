// Loop logic wrapped for ngspice d_cosim, with its inputs in two ports of at most 32 bits.
`timescale 1ps/1ps

module cosim_top #(
    parameter int FCW               = 20 * 65536,   // 5 integer, 16 fraction bits
    parameter int PRESET_BAND       = 16,
    parameter int PRESET_CODE       = 128 * 256,    // 9 integer, 8 fraction bits
    parameter int PRESET_INTEGRATOR = 0,            // UI per cycle, 18 fraction bits
    parameter int GAIN              = 208 * 64,     // LSB per UI per cycle, 6 fraction bits
    parameter int PERIOD            = 25 * 64,      // stages, 6 fraction bits
    parameter int SPREAD_EN         = 0,
    parameter int DIRECT_EN         = 1,
    parameter int ACQUISITION_CYCLES = 32,
    parameter int INVERTED_LINES    = 0             // output lines behind an inverting cell
) (
    input  logic [22:0] din_high,   // fs, rst_n, count[4:0], q[47:32]
    input  logic [31:0] din_low,    // q[31:0]
    output logic [28:0] dout        // band[4:0], therm[15:0], sub[3:0], dither[3:0]
);

    localparam int RECIPROCAL = ((1 << 24) + PERIOD / 2) / PERIOD;

    logic               fs, rst_n;
    logic [4:0]         count;
    logic [47:0]        q;
    logic [4:0]         band;
    logic [15:0]        therm;
    logic [3:0]         sub;
    logic [3:0]         dither;
    logic signed [14:0] phase_error;
    logic [9:0]         eps;
    logic [11:0]        period;
    logic signed [23:0] integrator;
    logic [16:0]        fine_code;
    logic [15:0]        spread;
    logic               running;
    logic [15:0]        edge_index = '0;

    // d_cosim passes at most 32 bits through one port, with Icarus and with Verilator alike, so
    // the inputs come in two ports whose nodes are listed in this order.
    assign {fs, rst_n, count, q} = {din_high, din_low};
    // d_cosim holds its outputs at 0 until its first evaluation, a few nanoseconds into a run. A line
    // that is 1 at the preset therefore leaves through an inverting cell and carries its complement,
    // so every code line stands at the preset from the operating point on.
    assign dout = {band, therm, sub, dither} ^ 29'(INVERTED_LINES);

    pll_core #(.ACQUISITION_CYCLES(ACQUISITION_CYCLES)) core (
        .fs, .rst_n, .measure_rst_n(rst_n), .q, .count,
        .fcw(21'(FCW)), .preset_band(5'(PRESET_BAND)), .preset_code(17'(PRESET_CODE)),
        .preset_integrator(24'(PRESET_INTEGRATOR)), .gain(16'(GAIN)), .gain_lower(16'(GAIN)),
        .preset_period(12'(PERIOD)), .preset_reciprocal(16'(RECIPROCAL)),
        .spread_en(SPREAD_EN != 0), .direct_en(DIRECT_EN != 0),
        .spread_scale(17'd65536), .training(16'd0), .track_gains(16'hDD7F),
        .band, .therm, .sub, .phase_error, .eps, .period, .integrator, .fine_code, .spread, .running,
        .spread_knot(), .dither
    );

    // CYCLE LOG
    // One line per fs edge from the first loop cycle on, on standard output, because file output
    // crashes the Verilator shim of d_cosim and its $time stays at zero. A line names its fs edge
    // by the index of that edge from time zero. The values are read ahead of the edge's register
    // updates, so a line holds the samples of the previous fs edge, the dither code that delayed that
    // edge and the code this edge registers. The phase error of those samples leaves the pipeline
    // PHASE_LAG edges later (and their fraction one edge before that), so each line is written then,
    // with the error and the fraction of its own samples.
    localparam int PHASE_LAG = 3;

    logic        held_loop [0:PHASE_LAG];
    logic [15:0] held_index [0:PHASE_LAG];
    logic [4:0]  held_count [0:PHASE_LAG];
    logic [16:0] held_code [0:PHASE_LAG];
    logic [11:0] held_period [0:PHASE_LAG];
    logic [3:0]  held_dither [0:PHASE_LAG];
    logic [47:0] held_q [0:PHASE_LAG];
    logic [9:0]  eps_before;

    initial
        for (int k = 0; k <= PHASE_LAG; k++)
            held_loop[k] = 1'b0;

    always @(posedge fs) begin
        for (int k = PHASE_LAG; k > 0; k--) begin
            held_loop[k]   = held_loop[k - 1];
            held_index[k]  = held_index[k - 1];
            held_count[k]  = held_count[k - 1];
            held_code[k]   = held_code[k - 1];
            held_period[k] = held_period[k - 1];
            held_dither[k] = held_dither[k - 1];
            held_q[k]      = held_q[k - 1];
        end
        held_loop[0]   = running || core.start;
        held_index[0]  = edge_index;
        held_count[0]  = count;
        held_code[0]   = core.code_next;
        held_period[0] = period;
        held_dither[0] = core.dither_current;
        held_q[0]      = q;
        if (held_loop[PHASE_LAG])
            $display("LOOP %0d %.6f %.6f %0d %.4f %.4f %0d %012h", held_index[PHASE_LAG],
                     $itor(phase_error) / 1024.0, $itor(eps_before) / 1024.0, held_count[PHASE_LAG],
                     $itor(held_code[PHASE_LAG]) / 256.0, $itor(held_period[PHASE_LAG]) / 64.0,
                     held_dither[PHASE_LAG], held_q[PHASE_LAG]);
        eps_before = eps;
        edge_index <= edge_index + 1'b1;
    end

endmodule
