`timescale 1ns / 1ps

// one instance for each way of holding the reset: pd high or bias_ok low,
// with trk running, stopped high (the clock generator's reset state) or stopped low
module tb_reset;

    localparam int CASES = 6;
    localparam real PERIOD = 16.0;
    localparam real TRACK_HIGH = 4.0;
    localparam real DECISION_AT = 9.0;
    localparam real HOLD = 200.0;
    localparam real BIAS_START = 70.0;
    localparam int MOST_CYCLES = 200;
    localparam int REPORTED = 5;

    int reset_unknowns = 0;
    int failures = 0;
    string clock_names[3];

    initial begin
        clock_names[0] = "running";
        clock_names[1] = "stopped high";
        clock_names[2] = "stopped low";
    end

    genvar index;
    generate
        for (index = 0; index < CASES; index++) begin : held
            localparam bit BY_PD = (index < 3);
            localparam int CLOCK_MODE = index % 3;

            logic       clk;
            logic       pd;
            logic       bias_ok;
            logic       q;
            logic       cal;
            logic       ready;
            logic       byp;
            logic [5:0] dp;
            logic [5:0] dn;

            logic running = (CLOCK_MODE == 0);
            logic checking = 1'b0;
            logic done = 1'b0;
            int   offset_half = 2 * index - 5;
            int   reported = 0;

            wef_calctrl dut (
                .clk    (clk),
                .pd     (pd),
                .bias_ok(bias_ok),
                .q      (q),
                .cal    (cal),
                .ready  (ready),
                .byp    (byp),
                .dp     (dp),
                .dn     (dn)
            );

            // trk, or its level while stopped
            initial begin
                clk = (CLOCK_MODE == 2) ? 1'b0 : 1'b1;
                forever begin
                    wait (running);
                    clk = 1'b1;
                    #(TRACK_HIGH);
                    clk = 1'b0;
                    #(PERIOD - TRACK_HIGH);
                end
            end

            // comparator stand-in once the search may start, unknown before
            always @(posedge clk)
                if (bias_ok === 1'b1 && pd === 1'b0) begin
                    #(DECISION_AT);
                    q = (2 * ($signed({1'b0, dp}) - $signed({1'b0, dn}))) < offset_half;
                end

            always #0.25
                if (checking && ^{cal, ready, byp, dp, dn} === 1'bx) begin
                    reset_unknowns++;
                    if (reported < REPORTED)
                        $display("FAIL case %0d (%0s, clock %0s) at %0.2f ns: cal=%b ready=%b byp=%b dp=%b dn=%b",
                            index, BY_PD ? "pd high" : "bias_ok low", clock_names[CLOCK_MODE],
                            $realtime, cal, ready, byp, dp, dn);
                    reported++;
                end

            initial begin
                // power-up: every flop unknown, the reset input asserted, the others unknown
                q = 1'bx;
                if (BY_PD) begin
                    pd = 1'b1;
                    bias_ok = 1'bx;
                end else begin
                    pd = 1'b0;
                    bias_ok = 1'b0;
                end
                #1 checking = 1'b1;

                #(HOLD);
                running = 1'b1;
                #(3 * PERIOD);

                // release as in a wake-up; pd is pulsed in the bias_ok case too, since
                // only pd clears the record of a lost bias
                if (!BY_PD) begin
                    pd = 1'b1;
                    #(PERIOD);
                end
                bias_ok = 1'b0;
                #(3.3);
                pd = 1'b0;
                #(BIAS_START);
                bias_ok = 1'b1;

                for (int cycle = 0; cycle < MOST_CYCLES && ready !== 1'b1; cycle++)
                    @(negedge clk);
                if (ready !== 1'b1) begin
                    failures++;
                    $display("FAIL case %0d: no ready within %0d cycles of the release", index, MOST_CYCLES);
                end
                repeat (10) @(negedge clk);
                done = 1'b1;
            end
        end
    endgenerate

    initial begin
        wait (held[0].done && held[1].done && held[2].done && held[3].done && held[4].done && held[5].done);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_failures = %0d", failures);
        $display("done");
        $finish;
    end

endmodule
