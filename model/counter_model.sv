// Counter of ckv rising edges with the fs resampler and retiming flops.
`timescale 1ps/1fs

module counter_model (
    input  logic       ckv,
    input  logic       fs,
    output logic [4:0] count,
    output logic       ckr
);
    import model_parameters::*;

    real  skew;           // s, extra delay of fs at the resampler
    logic fs_seen;
    logic resampled;
    logic [4:0] edges;

    initial begin
        skew      = parameter_value("counter_skew", 0.0);
        edges     = '0;
        resampled = 1'b0;
        fs_seen   = 1'b0;
        ckr       = 1'b0;
        count     = '0;
    end

    always @(fs)
        fs_seen <= #(skew * 1e12) fs;

    // COUNTER AND RESAMPLER
    always @(posedge ckv) begin
        edges     <= edges + 5'd1;
        resampled <= fs_seen;
    end

    always @(negedge ckv)
        ckr <= resampled;

    // RETIMING
    always @(posedge ckr)
        count <= edges;

endmodule
