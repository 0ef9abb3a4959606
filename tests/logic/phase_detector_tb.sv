// Phase detector known answers and continuity when the counter and the TDC disagree near a wrap.
`timescale 1ns/1ps

module phase_detector_tb;

    logic               clk = 1'b0, rst_n = 1'b0;
    logic               start = 1'b0, running = 1'b0;
    logic [20:0]        fcw;
    logic [4:0]         count;
    logic [9:0]         eps;
    logic signed [14:0] error;
    logic [20:0]        accumulator;   // reference phase, 16 fraction bits
    logic [14:0]        reference;

    real phase, expected, step_phase;
    int  jumps, misses, forced;
    int  reversals, held, wrong_end;
    logic signed [14:0] last;

    phase_detector dut (.clk, .rst_n, .start, .running, .offset(15'(reference - {count, 10'd0})), .eps, .error);

    always #10 clk = !clk;

    // REFERENCE PHASE
    // Formed as pll_core's first stage forms it: count + 0.5 at the start, then the FCW every edge.
    assign reference = start ? {count, 10'd512} : 15'((accumulator + 21'd32) >> 6);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            accumulator <= '0;
        else if (start)
            accumulator <= {count, 16'h8000} + fcw;
        else if (running)
            accumulator <= accumulator + fcw;

    // Present the DCO phase. With skew set, the counter is one ahead where the sampled fraction
    // is above 0.8 and one behind where it is below 0.2, as at ss.
    task automatic present(input real value, input int skew);
        real fraction;
        int  whole;
        whole = int'($floor(value));
        fraction = value - whole;
        eps = 10'($rtoi(fraction * 1024.0));
        if (skew != 0 && eps / 1024.0 > 0.8) whole += 1;
        if (skew != 0 && eps / 1024.0 < 0.2) whole -= 1;
        count = 5'(whole & 31);
    endtask

    function automatic real as_ui(input logic signed [14:0] value);
        return value / 1024.0;
    endfunction

    initial begin
        jumps = 0;
        misses = 0;
        forced = 0;
        fcw = 21'(20 * 65536 + 16384);       // 20.25
        count = '0;
        eps = '0;
        #25 rst_n = 1'b1;

        // known answer at the start: the reference loads count + 0.5
        phase = 7.7;
        @(negedge clk);
        present(phase, 0);
        start = 1'b1;
        #1;
        expected = 0.5 - (eps / 1024.0);
        if ($abs(as_ui(error) - expected) > 1.5 / 1024.0) begin
            misses++;
            $display("MISS phase_detector_start: error %0.4f, expected %0.4f", as_ui(error), expected);
        end
        @(posedge clk);
        #1 start = 1'b0;
        running = 1'b1;

        // DCO 0.02 UI per cycle slower than the reference, counter skewed near every wrap
        step_phase = 20.23;
        for (int n = 1; n <= 200; n++) begin
            @(negedge clk);
            phase += step_phase;
            expected += 0.02;
            present(phase, 1);
            if (eps / 1024.0 > 0.8 || eps / 1024.0 < 0.2) forced++;
            #1;
            if ($abs(as_ui(error) - expected) > 2.0 / 1024.0) begin
                jumps++;
                if (jumps <= 5)
                    $display("MISS phase_detector_continuity: cycle %0d eps %0.3f error %0.4f, expected %0.4f",
                             n, eps / 1024.0, as_ui(error), expected);
            end
        end

        // mid-range fraction with a count one high is a real UI and must not be hidden
        @(negedge clk);
        phase += step_phase;
        expected += 0.02;
        present(phase + (0.5 - (phase - $floor(phase))), 0);
        expected -= 0.5 - ((phase - $floor(phase)));
        phase = $floor(phase) + 0.5;
        count = count + 5'd1;
        #1;
        if ($abs(as_ui(error) - (expected - 1.0)) > 2.0 / 1024.0) begin
            misses++;
            $display("MISS phase_detector_midrange: error %0.4f, expected %0.4f", as_ui(error), expected - 1.0);
        end

        // FREQUENCY ERROR BEYOND THE RANGE
        // 0.4 UI per cycle for 48 UI up, then 80 UI down: the error must move one way only, never
        // by more than a step, and stand at each end of its range. The first cycle leaves the
        // count of the case above and is not judged.
        reversals = 0;
        held = 0;
        wrong_end = 0;
        last = error;
        for (int n = 1; n <= 320; n++) begin
            @(negedge clk);
            phase += (n <= 120) ? 20.25 - 0.4 : 20.25 + 0.4;
            present(phase, 0);
            #1;
            if ((n <= 120 ? last - error : error - last) > 15'sd8 || $abs(as_ui(error) - as_ui(last)) > 0.45)
                reversals += n > 1;
            if (n <= 120 && error == 15'sd16383) held++;
            if (n == 120 && error != 15'sd16383) wrong_end++;
            if (n == 320 && error != -15'sd16384) wrong_end++;
            last = error;
        end
        $display("%s phase_detector_saturation (%0d steps against the ramp, %0d cycles held at 16 UI, %0d wrong ends)",
                 (reversals == 0 && held > 20 && wrong_end == 0) ? "PASS" : "FAIL", reversals, held, wrong_end);

        $display("%s phase_detector_start_and_midrange (%0d misses)", misses == 0 ? "PASS" : "FAIL", misses);
        $display("%s phase_detector_continuity (%0d jumps over 200 cycles, %0d with a skewed count)",
                 (jumps == 0 && forced > 20) ? "PASS" : "FAIL", jumps, forced);
        $finish;
    end

endmodule
