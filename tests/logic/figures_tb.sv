// Known answers of the closed-loop figures.
module figures_tb;
    import loop_figures::*;

    int  misses;
    real value;

    task automatic expect_real(input string label, input real got, input real want, input real tolerance);
        if ($abs(got - want) > tolerance) begin
            misses++;
            $display("MISS %s: %0.6f, expected %0.6f", label, got, want);
        end
    endtask

    initial begin
        misses = 0;

        // peak of magnitudes, the negative one larger, then the positive one, outside values ignored
        store(0, 5.0);
        store(1, 0.1);
        store(2, -0.3);
        store(3, 0.2);
        store(4, -5.0);
        expect_real("figures_peak_negative", peak(1, 3), 0.3, 1e-12);
        store(2, 0.3);
        store(3, -0.2);
        expect_real("figures_peak_positive", peak(1, 3), 0.3, 1e-12);

        // mean frequency 200 ppm above and below a 1 GHz target over 20 us
        expect_real("figures_frequency_high", frequency_error_ppm(10.0, 10.0 + 1.0002e9 * 20e-6, 1e-6, 21e-6, 1e9),
                    200.0, 1e-6);
        expect_real("figures_frequency_low", frequency_error_ppm(10.0, 10.0 + 0.9998e9 * 20e-6, 1e-6, 21e-6, 1e9),
                    -200.0, 1e-6);

        // profile of amplitude 3 with an offset, and a disturbance that cancels over 16 periods
        for (int i = 0; i < 16; i++)
            for (int p = 0; p < 512; p++)
                store(100 + i * 512 + p, 0.7 + 3.0 * $sin(2.0 * 3.14159265358979 * p / 512.0)
                                         + ((i % 2 == 0) ? 1.5 : -1.5) * ((p % 3 == 0) ? 1.0 : -1.0));
        expect_real("figures_profile_peak", profile_figure(100, 16, 1'b0), 3.0, 1e-9);
        expect_real("figures_profile_rms", profile_figure(100, 16, 1'b1), 3.0 / $sqrt(2.0), 1e-9);

        $display("%s loop_figures (%0d misses)", misses == 0 ? "PASS" : "FAIL", misses);
        $finish;
    end

endmodule
