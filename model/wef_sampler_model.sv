`timescale 1ns / 1ps

module wef_sampler_model (
    input  logic trk,
    input  logic cal,
    input  logic byp,
    input  real  tia,
    input  real  vth,
    output real  held,
    output real  held_ref
);

    initial begin
        held = 0.0;
        held_ref = 0.0;
    end

    // during the search the cal gate shorts the threshold side at its midpoint
    always @(negedge trk) begin
        held = tia;
        held_ref = (cal && !byp) ? 0.0 : vth;
    end

endmodule
