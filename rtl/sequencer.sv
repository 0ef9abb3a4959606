// Start-up and mode sequence of the PLL, counted in reference cycles on the sampling clock.
module sequencer #(
    parameter int BIAS_CYCLES        = 100,    // 2 us at 50 MHz
    parameter int ENABLE_CYCLE       = 50,     // DCO enable 1 us into the bias wait
    parameter int START_CYCLES       = 8,
    parameter int ACQUISITION_CYCLES = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       spread_en,
    input  logic       direct_en,
    input  logic       calibrate_en,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       seed_done,
    input  logic       train_done,
    input  logic       near_rail,
    input  logic       fcw_write,          // committed FCW write
    input  logic       check_done,         // band check of the latest write answered
    input  logic       band_needed,        // with check_done: the new FCW is out of fine reach
    input  logic       fcw_refused,        // the committed FCW lies outside 16.0 to 20.0
    input  logic       period_ready,       // TDC period measured on the band in use
    input  logic       lock,
    output logic [3:0] state,
    output logic       bias_fast,
    output logic       dco_en,
    output logic       search,
    output logic       seed,
    output logic       loop_run,
    output logic       train,
    output logic       detect,
    output logic       spread_run,
    output logic       cal_fail,
    output logic       clk_en              // output buffer enable
);

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] START     = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] SEED      = 4'd4;
    localparam logic [3:0] ACQUIRE   = 4'd5;
    localparam logic [3:0] CALIBRATE = 4'd6;
    localparam logic [3:0] TRACK     = 4'd7;
    localparam logic [3:0] SPREAD    = 4'd8;
    localparam logic [3:0] FAIL      = 4'd9;

    logic [7:0] cycles;
    logic [3:0] next;
    logic       closed, closed_next;
    logic       check_pending;
    logic       counting;
    logic       count_clk;

    // NEXT STATE
    assign closed      = (state == ACQUIRE) || (state == CALIBRATE) || (state == TRACK) || (state == SPREAD);
    assign closed_next = (next == ACQUIRE) || (next == CALIBRATE) || (next == TRACK) || (next == SPREAD);

    always_comb begin
        next = state;
        case (state)
            RESET:     next = BIAS;
            BIAS:      if (cycles == 8'(BIAS_CYCLES - 1)) next = START;
            START:     if (cycles == 8'(START_CYCLES - 1)) next = SEARCH;
            // The loop closes only on a TDC period measured on the searched band. The seed's two counts
            // always give one; without the seed the search holds its band until the period is measured.
            SEARCH:    if (search_done && (search_fail || calibrate_en || period_ready))
                           next = search_fail ? FAIL : (calibrate_en ? SEED : ACQUIRE);
            SEED:      if (seed_done && period_ready) next = ACQUIRE;
            ACQUIRE:   if (cycles == 8'(ACQUISITION_CYCLES - 1))
                           next = (calibrate_en && direct_en) ? CALIBRATE : TRACK;
            CALIBRATE: if (train_done || !calibrate_en || !direct_en) next = TRACK;
            TRACK:     if (spread_en) next = SPREAD;
            SPREAD:    if (!spread_en) next = TRACK;
            default:   next = FAIL;
        endcase

        // A new FCW restarts a search that is under way, and reopens the search from the loop only
        // when the band check finds that the fine code could not follow it. The loop stays closed
        // on the new word while the check runs. FAIL is left through the bias wait, because the
        // DCO is off there and switching it on must again be settled with the bias filter bypassed.
        if (fcw_write && (state == SEARCH || state == SEED))
            next = START;
        if (check_pending && check_done && closed && band_needed)
            next = START;
        if (fcw_write && state == FAIL)
            next = BIAS;
        if (closed && near_rail)
            next = START;
        if (fcw_refused)
            next = FAIL;
        if (!enable)
            next = RESET;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= RESET;
        else
            state <= next;

    // CYCLE COUNT
    // Only the bias wait, the start and the acquisition read the count, so it stands still in the
    // other states. Every state entry clears it.
    assign counting = next != state || state == BIAS || state == START || state == ACQUIRE;

    clock_gate count_gate (.clk, .enable(counting), .gated_clk(count_clk));

    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n)
            cycles <= '0;
        else if (counting)
            cycles <= (next != state) ? 8'd0 : cycles + 8'd1;

    // BAND CHECK WAIT
    // Only a write made in the loop waits for its answer. A later write restarts the check, and its
    // answer then stands for both.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            check_pending <= 1'b0;
        else if (fcw_write)
            check_pending <= closed;
        else if (check_done || !closed)
            check_pending <= 1'b0;

    // OUTPUTS
    // The DCO is enabled while the bias filter is still bypassed, because switching its DAC on moves the
    // charge of the mirror gates, which the filter would otherwise hold for microseconds.
    // clk_en rises only at a lock and falls as the loop opens, so clk_out never carries the frequencies
    // of the search, the seed or the training. The DCO stops one cycle after clk_en falls, because the
    // output buffer's enable flops need ckv edges to close the gate.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_fast  <= 1'b0;
            dco_en     <= 1'b0;
            search     <= 1'b0;
            seed       <= 1'b0;
            loop_run   <= 1'b0;
            train      <= 1'b0;
            detect     <= 1'b0;
            spread_run <= 1'b0;
            cal_fail   <= 1'b0;
            clk_en     <= 1'b0;
        end else begin
            bias_fast  <= next == BIAS;
            dco_en     <= (next == RESET || next == FAIL) ? dco_en && state != next
                          : next != BIAS || (state == BIAS && cycles >= 8'(ENABLE_CYCLE - 1));
            search     <= next == SEARCH;
            seed       <= next == SEED;
            loop_run   <= closed_next;
            train      <= next == CALIBRATE;
            detect     <= next == TRACK || next == SPREAD;
            spread_run <= next == SPREAD;
            cal_fail   <= next == FAIL;
            clk_en     <= closed_next && (clk_en || lock);
        end
    end

endmodule
