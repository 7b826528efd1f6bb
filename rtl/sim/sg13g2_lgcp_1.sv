// behavioural stand-in for the kit clock gate, for simulation only
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic gate_latched;

    always_latch
        if (!CLK)
            gate_latched = GATE;

    assign GCLK = CLK & gate_latched;

endmodule
