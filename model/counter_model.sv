// Counter of ckv rising edges with the fs resampler and retiming flops.
`timescale 1ps/1fs

module counter_model #(
    parameter bit PHASE_SAMPLED = 0     // 1 reads the phase of the DCO model named dco beside it
) (
    input  logic       ckv,
    input  logic       fs,
    output logic [4:0] count,
    output logic       ckr
);
    import model_parameters::*;

    real  skew;           // s, extra delay of fs at the resampler
    logic fs_seen;
    logic ckv_seen;
    logic resampled;
    logic [4:0] edges;

    initial begin
        skew      = parameter_value("counter_skew", 0.0);
        edges     = '0;
        resampled = 1'b0;
        fs_seen   = 1'b0;
        ckv_seen  = 1'b0;
        ckr       = 1'b0;
        count     = '0;
    end

    // A negative skew cannot delay fs, so it delays ckv at the counter instead.
    always @(fs)
        if (!PHASE_SAMPLED)
            fs_seen <= #((skew > 0.0 ? skew : 0.0) * 1e12) fs;

    always @(ckv)
        ckv_seen <= #((skew < 0.0 ? -skew : 0.0) * 1e12) ckv;

    // FROM THE PHASE
    // The first rising edge after fs reaches the resampler is counted, and the count is retimed at
    // the falling edge after it, as the flops below do.
    always @(posedge fs) begin
        real phase, counted, latency;
        if (PHASE_SAMPLED) begin
            phase = dco.phase_at($realtime * 1e-12 + skew);
            counted = $floor(phase) + 1.0;
            latency = skew + (counted + dco.duty - phase) / dco.frequency;
            ckr <= #(latency * 1e12) 1'b1;
            ckr <= #((latency + 5.0e-9) * 1e12) 1'b0;
            count <= #(latency * 1e12) 5'($rtoi(counted - 32.0 * $floor(counted / 32.0)));
        end
    end

    // COUNTER AND RESAMPLER
    always @(posedge ckv_seen) begin
        edges     <= edges + 5'd1;
        resampled <= fs_seen;
    end

    always @(negedge ckv_seen)
        ckr <= resampled;

    // RETIMING
    always @(posedge ckr)
        if (!PHASE_SAMPLED)
            count <= edges;

endmodule
