// Real-number TDC that samples the recorded ckv history along a delay chain at fs.
`timescale 1ps/1fs

module tdc_model #(
    parameter bit PHASE_SAMPLED = 0     // 1 reads the phase of the DCO model named dco beside it
) (
    input  logic        ckv,
    input  logic        fs,
    input  logic [3:0]  dither,      // sampling delay code of this edge
    output logic [47:0] q
);
    import model_parameters::*;

    real step;              // s per stage
    real offset;            // s, d0 from fs to the first stage sample
    real offset_shift;      // s, added by a testbench to step the offset
    real extra_delay;       // s, added by a testbench to one sample
    real output_delay;      // s, fs to q
    real scale;             // on every stage delay
    real stage_delay [0:47];
    real dither_delay [0:15];   // s, fs delay of each dither code against code 0

    // ckv history in a ring, index newest the newest edge
    real edge_time [0:15];
    bit  edge_level [0:15];
    int  newest;

    logic [47:0] sampled;

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic bit level_at(input real t);
        real phase;
        if (PHASE_SAMPLED) begin
            phase = dco.phase_at(t);
            return (phase - $floor(phase)) < dco.duty;
        end
        for (int k = 0; k < 16; k++)
            if (t >= edge_time[(newest - k) & 15])
                return edge_level[(newest - k) & 15];
        return 1'b0;
    endfunction

    initial begin
        // the chain's stages can be scaled together, to try a chain a little faster or slower
        scale        = parameter_value("tdc_step_scale", 1.0);
        step         = scale * parameter_value("tdc_step", 40.0e-12);
        offset       = parameter_value("tdc_offset", 20.0e-12);
        output_delay = parameter_value("tdc_output_delay", 150.0e-12);
        offset_shift = 0.0;
        extra_delay  = 0.0;
        for (int i = 0; i < 48; i++)
            stage_delay[i] = scale * parameter_value($sformatf("tdc_stage_%0d", i), step / scale);
        for (int k = 0; k < 16; k++)
            dither_delay[k] = parameter_value($sformatf("tdc_dither_%0d", k), k * step / 16.0);
        newest = 0;
        for (int k = 0; k < 16; k++) begin
            edge_time[k] = -1.0;
            edge_level[k] = 1'b0;
        end
        q = '0;
    end

    // HISTORY
    always @(ckv) begin
        newest = (newest + 1) & 15;
        edge_time[newest] = now();
        edge_level[newest] = ckv;
    end

    // SAMPLING
    always @(posedge fs) begin
        real t, phase;
        // the dither code delays fs, so every stage is sampled that much later
        t = now() - offset - offset_shift - extra_delay + dither_delay[dither];
        for (int i = 0; i < 48; i++) begin
            t -= stage_delay[i];
            // the newest phase segment inline, since a function call per stage sets the run time
            if (PHASE_SAMPLED && t >= dco.segment_time[0]) begin
                phase = dco.segment_phase[0] + dco.segment_frequency[0] * (t - dco.segment_time[0]);
                sampled[i] = (phase - $floor(phase)) < dco.duty;
            end else
                sampled[i] = level_at(t);
        end
        q <= #(output_delay * 1e12) sampled;
    end

endmodule
