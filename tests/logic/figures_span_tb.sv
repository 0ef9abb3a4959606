// A profile that runs past the recorded trace must stop the run.
module figures_span_tb;
    import loop_figures::*;

    real value;

    initial begin
        value = profile_figure(32000, 16, 1'b0);
        $display("FAIL figures_span (no error for a span past the trace, got %0.3f)", value);
        $finish;
    end

endmodule
