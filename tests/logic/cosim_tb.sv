// The d_cosim wrapper closed around the models, checking the vector order and the lock.
`timescale 1ps/1fs

module cosim_tb;

    logic        fs = 1'b0, rst_n = 1'b0;
    logic [47:0] q;
    logic [4:0]  count;
    logic [54:0] din;
    logic [28:0] dout;
    logic        ckv, ckr;
    int          misses;
    real         period, last_error;

    assign din = {fs, rst_n, count, q};

    cosim_top #(.FCW(20 * 65536), .PRESET_BAND(16), .PRESET_CODE(130 * 256), .GAIN(13333),
                .PERIOD(1600)) dut (.din_high(din[54:32]), .din_low(din[31:0]), .dout);

    dco_model dco (.band(dout[28:24]), .therm(dout[23:8]), .sub(dout[7:4]), .ckv);
    tdc_model tdc (.ckv, .fs, .dither(dout[3:0]), .q);
    counter_model counter (.ckv, .fs, .count, .ckr);

    always #10000 fs = !fs;

    initial begin
        misses = 0;
        #12000 dco.start(0.3);
        #13000 rst_n = 1'b1;
        #2000000;

        // output vector order: band 16 in the top five bits once the preset is loaded
        if (dout[28:24] != 5'd16) begin
            misses++;
            $display("MISS cosim_band: band %0d", dout[28:24]);
        end

        // lock through the wrapper, read from the core
        last_error = dut.phase_error / 1024.0;
        period = dut.period / 64.0;
        if ($abs(last_error) > 0.1 || $abs(period - 25.0) > 0.5) begin
            misses++;
            $display("MISS cosim_lock: last error %0.3f UI, period %0.2f stages", last_error, period);
        end

        $display("%s cosim_wrapper (%0d misses, last error %0.3f UI)", misses == 0 ? "PASS" : "FAIL", misses,
                 last_error);
        $finish;
    end

endmodule
