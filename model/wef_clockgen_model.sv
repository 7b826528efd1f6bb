`timescale 1ns / 1ps

module wef_clockgen_model (
    input  logic clk,
    input  logic rst,
    output logic trk,
    output logic clks,
    output logic clk1
);

    logic [1:0] phase;

    // s0 track, s1 second-stage reset, s2 decision, s3 first-stage reset
    always @(posedge clk or posedge rst)
        if (rst)
            phase <= 2'd0;
        else
            phase <= phase + 2'd1;

    assign trk  = (phase == 2'd0);
    assign clks = (phase == 2'd1);
    assign clk1 = (phase == 2'd2);

endmodule
