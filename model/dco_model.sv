// Real-number ring DCO with coarse bands, weighted fine fingers and an integrated phase.
`timescale 1ps/1fs

module dco_model #(
    parameter bit EDGES = 1     // 0 keeps ckv still, for testbenches that sample the phase
) (
    input  logic [4:0]  band,
    input  logic [15:0] therm,
    input  logic [3:0]  sub,
    output logic        ckv
);
    import model_parameters::*;

    real f_center;          // Hz, band 16 at code 128
    real band_step;         // Hz per band
    real fine_lsb;          // Hz per finger at f_center
    real code_delay;        // s, logic register to DCO control
    real duty;
    real drift_ppm_per_k;   // frequency change per kelvin at a fixed code
    real temperature;       // K above the temperature of the parameter file, set by a testbench
    real band_frequency [0:31];
    real unit_weight [0:15];
    real sub_weight [0:3];
    real fine_bow;          // relative frequency per LSB squared about code 128
    real code_error [0:256]; // LSB, measured step errors of each applied code

    // phase segments, index 0 the newest
    real segment_time [0:3];
    real segment_phase [0:3];
    real segment_frequency [0:3];

    real frequency;
    real next_phase;
    real target_time;
    bit  started;

    // CODE TO FREQUENCY
    function automatic real effective_code(input logic [15:0] units, input logic [3:0] subs);
        real code;
        code = 0.0;
        for (int k = 0; k < 16; k++)
            if (units[k]) code += unit_weight[k];
        for (int k = 0; k < 4; k++)
            if (subs[k]) code += sub_weight[k];
        return code + code_error[16 * $countones(units) + subs];
    endfunction

    function automatic real frequency_of(input logic [4:0] b, input logic [15:0] units,
                                         input logic [3:0] subs);
        real x;
        x = effective_code(units, subs) - 128.0;
        return band_frequency[b] * (1.0 - fine_lsb / f_center * x + fine_bow * x * x)
               * (1.0 + drift_ppm_per_k * 1e-6 * temperature);
    endfunction

    // PHASE HISTORY
    function automatic real phase_at(input real t);
        for (int k = 0; k < 4; k++)
            if (t >= segment_time[k])
                return segment_phase[k] + segment_frequency[k] * (t - segment_time[k]);
        return segment_phase[3] + segment_frequency[3] * (t - segment_time[3]);
    endfunction

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    task automatic start(input real phase);
        if ((^{band, therm, sub}) === 1'bx)
            $fatal(1, "dco_model: unknown control at start (band %b therm %b sub %b)", band, therm, sub);
        frequency = frequency_of(band, therm, sub);
        for (int k = 0; k < 4; k++) begin
            segment_time[k] = now();
            segment_phase[k] = phase;
            segment_frequency[k] = frequency;
        end
        started = 1;
    endtask

    // PARAMETERS
    initial begin
        started    = 0;
        ckv        = 1'b0;
        f_center   = parameter_value("f_center", 1.0e9);
        band_step  = parameter_value("band_step", 25.0e6);
        fine_lsb   = parameter_value("fine_lsb", 240.0e3);
        code_delay = parameter_value("code_delay", 100.0e-12);
        duty       = parameter_value("duty", 0.5);
        drift_ppm_per_k = parameter_value("drift_ppm_per_k", 0.0);
        temperature     = 0.0;
        for (int b = 0; b < 32; b++)
            band_frequency[b] = parameter_value($sformatf("f_band_%0d", b), f_center + (b - 16) * band_step);
        for (int k = 0; k < 16; k++)
            unit_weight[k] = parameter_value($sformatf("unit_weight_%0d", k), 16.0);
        for (int k = 0; k < 4; k++)
            sub_weight[k] = parameter_value($sformatf("sub_weight_%0d", k), real'(1 << k));
        fine_bow = parameter_value("fine_bow", 0.0);
        for (int n = 0; n <= 256; n++)
            code_error[n] = parameter_value($sformatf("code_error_%0d", n), 0.0);
    end

    // RETUNE
    always @(band or therm or sub or temperature) begin
        if (started) begin
            #(code_delay * 1e12);
            if ((^{band, therm, sub}) === 1'bx)
                $fatal(1, "dco_model: unknown control at %0t (band %b therm %b sub %b)", $realtime, band, therm, sub);
            frequency = frequency_of(band, therm, sub);
            if (frequency <= 0.0)
                $fatal(1, "dco_model: frequency %g Hz for band %0d", frequency, band);
            for (int k = 3; k > 0; k--) begin
                segment_time[k] = segment_time[k-1];
                segment_phase[k] = segment_phase[k-1];
                segment_frequency[k] = segment_frequency[k-1];
            end
            segment_phase[0] = phase_at(now());
            segment_time[0] = now();
            segment_frequency[0] = frequency;
            disable edge_wait;
        end
    end

    // EDGES
    // Each edge is scheduled from the newest segment and rescheduled when the code changes,
    // so an edge time never carries the old frequency past a retune.
    initial if (EDGES) begin
        wait (started);
        next_phase = $floor(phase_at(now()));
        if (phase_at(now()) - next_phase < duty) begin
            ckv = 1'b1;
            next_phase += duty;
        end else begin
            next_phase += 1.0;
        end
        forever begin
            target_time = segment_time[0] + (next_phase - segment_phase[0]) / segment_frequency[0];
            if (target_time > now()) begin : edge_wait
                #((target_time - now()) * 1e12);
            end
            if (phase_at(now()) >= next_phase - 1e-5) begin
                ckv = !ckv;
                next_phase += ckv ? duty : 1.0 - duty;
            end
        end
    end

endmodule
