// Figures of the closed-loop model computed from one recorded trace.
package loop_figures;

    localparam int TRACE_LENGTH = 32768;
    localparam int PROFILE_LENGTH = 512;

    real trace [0:TRACE_LENGTH-1];

    function automatic void check_span(input int first, input int count, input string what);
        if (first < 0 || count <= 0 || first + count > TRACE_LENGTH)
            $fatal(1, "loop_figures: %s needs samples %0d to %0d", what, first, first + count - 1);
    endfunction

    function automatic void store(input int n, input real value);
        check_span(n, 1, "store");
        trace[n] = value;
    endfunction

    // largest magnitude over samples first..last
    function automatic real peak(input int first, input int last);
        real worst;
        check_span(first, last - first + 1, "peak");
        worst = 0.0;
        for (int n = first; n <= last; n++)
            if ($abs(trace[n]) > worst) worst = $abs(trace[n]);
        return worst;
    endfunction

    // mean frequency from two phases (cycles) and times (s), relative to the target, in ppm
    function automatic real frequency_error_ppm(input real phase_start, input real phase_stop,
                                                input real time_start, input real time_stop,
                                                input real target);
        if (time_stop <= time_start || target <= 0.0)
            $fatal(1, "loop_figures: frequency window %g to %g s, target %g Hz", time_start, time_stop, target);
        return ((phase_stop - phase_start) / (time_stop - time_start) / target - 1.0) * 1e6;
    endfunction

    // Profile-synchronous average over whole periods from first, with the overall mean removed.
    // Its peak magnitude (rms false) or its rms (rms true) is returned.
    function automatic real profile_figure(input int first, input int periods, input bit rms);
        real profile [0:PROFILE_LENGTH-1];
        real mean, worst, square;
        check_span(first, periods * PROFILE_LENGTH, "profile average");
        mean = 0.0;
        for (int p = 0; p < PROFILE_LENGTH; p++) begin
            profile[p] = 0.0;
            for (int i = 0; i < periods; i++)
                profile[p] += trace[first + i * PROFILE_LENGTH + p] / periods;
            mean += profile[p] / PROFILE_LENGTH;
        end
        worst = 0.0;
        square = 0.0;
        for (int p = 0; p < PROFILE_LENGTH; p++) begin
            if ($abs(profile[p] - mean) > worst) worst = $abs(profile[p] - mean);
            square += (profile[p] - mean) ** 2 / PROFILE_LENGTH;
        end
        return rms ? $sqrt(square) : worst;
    endfunction

endpackage
