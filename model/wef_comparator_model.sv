`timescale 1ns / 1ps

module wef_comparator_model (
    input  logic       clk1,
    input  real        held,
    input  real        held_ref,
    input  logic [5:0] dp,
    input  logic [5:0] dn,
    output logic       q,
    output logic       qb
);

    localparam int CODE_FIRST = 1;
    localparam int CODE_LAST = 62;

    // trip of each bank with the other at code 1, in volts of tiap - tian
    real trip_p[CODE_FIRST:CODE_LAST];
    real trip_n[CODE_FIRST:CODE_LAST];
    bit  known_p[CODE_FIRST:CODE_LAST];
    bit  known_n[CODE_FIRST:CODE_LAST];

    real offset_v = 0.0;
    real noise_rms_v = 0.0;
    real decision_ns = 1.0;
    // step of held_ref between a decision of 1 and one of 0 before it, with the cal gate closed
    real kick_v = 0.0;
    logic last = 1'b0;
    bit  noise_on = 1'b0;
    int  seed = 1;

    real margin;
    logic decision;

    initial begin
        q = 1'b0;
        for (int code = CODE_FIRST; code <= CODE_LAST; code++) begin
            known_p[code] = 1'b0;
            known_n[code] = 1'b0;
        end
    end

    assign qb = ~q;

    task automatic set_trip(input bit bank_n, input int code, input real volts);
        if (code < CODE_FIRST || code > CODE_LAST)
            $fatal(1, "model: no bank code %0d", code);
        if (bank_n) begin
            trip_n[code] = volts;
            known_n[code] = 1'b1;
        end else begin
            trip_p[code] = volts;
            known_p[code] = 1'b1;
        end
    endtask

    function automatic bit table_complete();
        table_complete = 1'b1;
        for (int code = CODE_FIRST; code <= CODE_LAST; code++)
            if (!known_p[code] || !known_n[code])
                table_complete = 1'b0;
    endfunction

    function automatic bit code_valid(input logic [5:0] code);
        code_valid = (^code !== 1'bx) && code >= CODE_FIRST && code <= CODE_LAST;
    endfunction

    // each bank moves the trip on its own, and both tables hold codes 1 and 1
    function automatic real trip(input logic [5:0] code_p, input logic [5:0] code_n);
        trip = trip_p[code_p] + trip_n[code_n] - trip_p[CODE_FIRST] + offset_v;
    endfunction

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // decision at clk1, held in the sr latch until the next one
    always @(posedge clk1) begin
        if (!code_valid(dp) || !code_valid(dn))
            decision = 1'bx;
        else begin
            margin = held - held_ref - trip(dp, dn) - kick_v * (last ? 0.5 : -0.5);
            if (noise_on)
                margin += noise_rms_v * gaussian();
            decision = margin > 0.0;
            last = decision;
        end
        q <= #(decision_ns) decision;
    end

endmodule
