// Real-number TDC that samples the recorded ckv history along a delay chain at fs.
`timescale 1ps/1fs

module tdc_model #(
    parameter bit PHASE_SAMPLED = 0     // 1 reads the phase of the DCO model named dco beside it
) (
    input  logic        ckv,
    input  logic        fs,
    output logic [47:0] q
);
    import model_parameters::*;

    real step;              // s per stage
    real offset;            // s, d0 from fs to the first stage sample
    real offset_shift;      // s, added by a testbench to step the offset
    real dither;            // s, added by a testbench to one sample
    real output_delay;      // s, fs to q
    real stage_delay [0:47];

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
        step         = parameter_value("tdc_step", 40.0e-12);
        offset       = parameter_value("tdc_offset", 20.0e-12);
        output_delay = parameter_value("tdc_output_delay", 150.0e-12);
        offset_shift = 0.0;
        dither       = 0.0;
        for (int i = 0; i < 48; i++)
            stage_delay[i] = parameter_value($sformatf("tdc_stage_%0d", i), step);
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
        real t;
        t = now() - offset - offset_shift - dither;
        for (int i = 0; i < 48; i++) begin
            t -= stage_delay[i];
            sampled[i] = level_at(t);
        end
        q <= #(output_delay * 1e12) sampled;
    end

endmodule
