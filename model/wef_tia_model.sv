`timescale 1ns / 1ps

module wef_tia_model #(
    parameter real STEP_NS = 1.0
) (
    input  logic rst,
    input  logic byp,
    input  real  iinp,
    input  real  iinn,
    input  real  gain_ohm,
    input  real  bandwidth_hz,
    input  real  offset_v,
    output real  diff
);

    real target;
    real decay;

    initial diff = 0.0;

    // the step is offset by half of it from the clock edges, so that no sample
    // meets an update at the same time
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            decay = $exp(-2.0 * 3.14159265358979 * bandwidth_hz * STEP_NS * 1e-9);
            // the rf bypass shorts the feedback, leaving the output offset alone
            target = byp ? offset_v : gain_ohm * (iinp - iinn) + offset_v;
            // the reset clamps both outputs to vdd
            diff = rst ? 0.0 : target + (diff - target) * decay;
            #(STEP_NS);
        end
    end

endmodule
