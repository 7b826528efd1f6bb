`timescale 1ns / 1ps

module tb_wef_calctrl;

    localparam real PERIOD = 16.0;
    localparam real TRACK_HIGH = 4.0;
    localparam real DECISION_AT = 9.0;
    localparam int RANDOM_RUNS = 300;
    // cycles from the fall of cal to ready
    localparam int RELEASE = 8;

    logic       clk = 1'b0;
    logic       pd;
    logic       bias_ok;
    logic       q = 1'b0;
    logic       cal;
    logic       ready;
    logic       byp;
    logic [5:0] dp;
    logic [5:0] dn;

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

    int failures = 0;
    int reset_unknowns = 0;
    int runs = 0;
    int worst_ready_edge = 0;
    int readies = 0;
    int seed = 20261224;

    // comparator stand-in
    int  offset_half;
    logic [255:0] noise;
    int  edge_count;
    logic released;

    // expected outputs
    logic       exp_cal;
    logic       exp_ready;
    logic       exp_byp;
    logic [5:0] exp_dp;
    logic [5:0] exp_dn;
    logic       checking;
    logic       powered = 1'b0;
    int         ready_edge;
    int         stop_edge;
    logic       ready_seen;

    // trk-like clock, high for one of four phases
    always begin
        clk = 1'b1;
        #(TRACK_HIGH);
        clk = 1'b0;
        #(PERIOD - TRACK_HIGH);
    end

    always @(posedge clk)
        if (released)
            edge_count <= edge_count + 1;

    // decision for the code that was applied at this edge, sampled at the next one
    always @(posedge clk) begin
        #(DECISION_AT);
        q = ideal_decision(dp, dn) ^ noise_at(edge_count + 1);
    end

    function automatic logic ideal_decision(logic [5:0] code_p, logic [5:0] code_n);
        ideal_decision = (2 * ($signed({1'b0, code_p}) - $signed({1'b0, code_n}))) < offset_half;
    endfunction

    // sample index 0 is the first one taken after the settle count
    function automatic logic noise_at(int edge_number);
        int index;
        index = edge_number - 31;
        if (index < 0 || index > 255)
            noise_at = 1'b0;
        else
            noise_at = noise[index];
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0.1f ns, offset %0d/2, edge %0d: %s", $realtime, offset_half, edge_count, what);
    endtask

    // compare after every edge, in the low phase
    // x and z are found by a reduction xor, because Icarus returned a wrong
    // $isunknown on some concatenations of known bits
    always @(negedge clk) begin
        if (powered && (^{cal, ready, byp, dp, dn} === 1'bx)) begin
            reset_unknowns++;
            $display("FAIL at %0.1f ns: unknown output cal=%b ready=%b byp=%b dp=%b dn=%b", $realtime, cal, ready, byp, dp, dn);
        end
        if (released && ready === 1'b1 && !ready_seen) begin
            ready_seen = 1'b1;
            ready_edge = edge_count;
            readies++;
            if (noise == '0 && ready_edge > worst_ready_edge)
                worst_ready_edge = ready_edge;
        end
        if (checking && {cal, ready, byp, dp, dn} !== {exp_cal, exp_ready, exp_byp, exp_dp, exp_dn})
            fail($sformatf("got cal=%b ready=%b byp=%b dp=%0d dn=%0d, expected cal=%b ready=%b byp=%b dp=%0d dn=%0d",
                cal, ready, byp, dp, dn, exp_cal, exp_ready, exp_byp, exp_dp, exp_dn));
    end

    // codes move only on the rising edge, or by reset
    real last_rise = 0.0;
    always @(posedge clk) last_rise = $realtime;
    always @(dp or dn)
        if (released && !pd && bias_ok && $realtime != last_rise)
            fail("code changed away from the rising edge of clk");

    int gclk_rises = 0;
    always @(posedge dut.gclk) gclk_rises++;

    task automatic expect_reset_values(string where);
        if ({cal, ready, byp, dp, dn} !== {1'b1, 1'b0, 1'b1, 6'd1, 6'd1}) begin
            reset_unknowns += (^{cal, ready, byp, dp, dn} === 1'bx) ? 1 : 0;
            fail($sformatf("%s: outputs cal=%b ready=%b byp=%b dp=%b dn=%b are not the reset values",
                where, cal, ready, byp, dp, dn));
        end
    endtask

    // reference model of the search, one step per rising edge
    task automatic reference_calibration();
        int  ones;
        int  against;
        logic direction;
        logic stopped;

        exp_cal   = 1'b1;
        exp_ready = 1'b0;
        exp_byp   = 1'b1;
        exp_dp    = 6'd1;
        exp_dn    = 6'd1;
        checking  = 1'b1;
        stopped   = 1'b0;

        repeat (2) @(posedge clk);

        for (int cycle = 1; cycle <= 28; cycle++) begin
            @(posedge clk);
            if (cycle == 4)
                exp_byp = 1'b0;
        end

        ones = 0;
        repeat (3) begin
            @(posedge clk);
            ones += q;
        end
        direction = (ones >= 2);
        reference_step(direction, stopped);

        while (!stopped) begin
            @(posedge clk);
            if (q == direction)
                reference_step(direction, stopped);
            else begin
                against = 1;
                repeat (4) begin
                    @(posedge clk);
                    against += (q != direction);
                end
                if (against >= 3) begin
                    exp_cal = 1'b0;
                    stopped = 1'b1;
                end else
                    reference_step(direction, stopped);
            end
        end
        stop_edge = edge_count + 1;

        repeat (RELEASE) @(posedge clk);
        exp_ready  = 1'b1;
        @(posedge clk);
    endtask

    task automatic reference_step(input logic direction, inout logic stopped);
        if (direction)
            exp_dp = exp_dp + 6'd1;
        else
            exp_dn = exp_dn + 6'd1;
        if ((direction ? exp_dp : exp_dn) == 6'd62) begin
            exp_cal = 1'b0;
            stopped = 1'b1;
        end
    endtask

    // one calibration from a held reset, released at a random phase
    task automatic calibrate(int offset, logic [255:0] pattern, output int final_p, output int final_n);
        int rises_before;

        offset_half = offset;
        noise       = pattern;
        @(negedge clk);
        #($unsigned($random(seed)) % 10);
        released   = 1'b0;
        edge_count = 0;
        ready_seen = 1'b0;
        ready_edge = 0;
        pd         = 1'b0;
        bias_ok    = 1'b1;
        released   = 1'b1;
        runs++;

        reference_calibration();

        #1;
        rises_before = gclk_rises;
        repeat (6) @(negedge clk);
        if (gclk_rises != rises_before)
            fail($sformatf("clock gate still open after ready, %0d gated edges", gclk_rises - rises_before));
        if (!(ready && !cal))
            fail("ready and cal did not hold with the clock gated");
        checking = 1'b0;
        final_p  = dp;
        final_n  = dn;

        pd       = 1'b1;
        released = 1'b0;
        #1;
        expect_reset_values("pd after calibration");
        rises_before = gclk_rises;
        repeat (2) @(negedge clk);
        if (gclk_rises == rises_before)
            fail("reset did not reopen the clock gate");
    endtask

    // noiseless outcome in closed form
    task automatic expect_codes(int offset, int final_p, int final_n);
        int want_p;
        int want_n;
        want_p = 1;
        want_n = 1;
        if (offset > 0)
            want_p = ((offset + 1) / 2 + 1 > 62) ? 62 : (offset + 1) / 2 + 1;
        else
            want_n = ((1 - offset) / 2 + 1 > 62) ? 62 : (1 - offset) / 2 + 1;
        if (final_p != want_p || final_n != want_n)
            fail($sformatf("final codes dp=%0d dn=%0d, closed form dp=%0d dn=%0d", final_p, final_n, want_p, want_n));
    endtask

    // offsets, in half codes, beside the first step and the end of the range
    function automatic int range_edge(int index);
        case (index)
            0: range_edge = 1;
            1: range_edge = 3;
            2: range_edge = 119;
            3: range_edge = 121;
            default: range_edge = 201;
        endcase
    endfunction

    task automatic expect_ready_edge(int want, string what);
        if (ready_edge != want)
            fail($sformatf("%s: ready at edge %0d, expected %0d", what, ready_edge, want));
    endtask

    int final_p;
    int final_n;
    int offset;
    logic [255:0] pattern;
    logic held_low;

    initial begin
        released = 1'b0;
        checking = 1'b0;
        edge_count = 0;
        offset_half = 1;
        noise = '0;

        // reset test: pd high, then bias_ok low with pd low
        #0.1;
        pd = 1'b1;
        bias_ok = 1'b1;
        powered = 1'b1;
        #1;
        expect_reset_values("pd high at power-up");
        repeat (3) @(negedge clk);
        expect_reset_values("pd high with clk running");
        pd = 1'b0;
        bias_ok = 1'b0;
        #1;
        expect_reset_values("bias_ok low");
        repeat (3) @(negedge clk);
        expect_reset_values("bias_ok low with clk running");
        pd = 1'b1;
        bias_ok = 1'b1;

        // edges of the range and the shortest search
        for (int i = 0; i < 10; i++) begin
            offset = (i % 2 ? -1 : 1) * range_edge(i / 2);
            calibrate(offset, '0, final_p, final_n);
            expect_codes(offset, final_p, final_n);
        end

        // flip on the first step: stop at edge 38 after its vote, ready RELEASE edges later
        calibrate(1, '0, final_p, final_n);
        expect_ready_edge(38 + RELEASE, "flip on the first step");
        calibrate(-1, '0, final_p, final_n);
        expect_ready_edge(38 + RELEASE, "flip on the first step, dn side");

        // counter reaches 62 at edge 93
        calibrate(127, '0, final_p, final_n);
        expect_ready_edge(93 + RELEASE, "dp reaches 62");
        calibrate(-127, '0, final_p, final_n);
        expect_ready_edge(93 + RELEASE, "dn reaches 62");

        // flip at code 61 is the latest stop, at edge 97
        calibrate(119, '0, final_p, final_n);
        expect_codes(119, final_p, final_n);
        expect_ready_edge(97 + RELEASE, "flip at 61");

        // single noisy sample costs four cycles and no code
        pattern = '0;
        pattern[10] = 1'b1;
        calibrate(81, pattern, final_p, final_n);
        expect_codes(81, final_p, final_n);
        expect_ready_edge(34 + 44 + 4 + RELEASE, "single noisy sample");

        // noisy sample in the first vote
        pattern = '0;
        pattern[1] = 1'b1;
        calibrate(-81, pattern, final_p, final_n);
        expect_codes(-81, final_p, final_n);
        expect_ready_edge(34 + 44 + RELEASE, "noise in the first vote");

        // two noisy samples in a row are outvoted
        pattern = '0;
        pattern[10] = 1'b1;
        pattern[11] = 1'b1;
        calibrate(81, pattern, final_p, final_n);
        expect_codes(81, final_p, final_n);

        // three noisy samples in a row stop the search on sample 10, at code 9
        pattern = '0;
        pattern[10] = 1'b1;
        pattern[11] = 1'b1;
        pattern[12] = 1'b1;
        calibrate(81, pattern, final_p, final_n);
        if (final_p != 9 || final_n != 1)
            fail($sformatf("majority flip kept dp=%0d dn=%0d, expected 9 and 1", final_p, final_n));
        expect_ready_edge(45 + RELEASE, "majority flip");

        // random offsets, a third of them with sparse noise
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            offset = 2 * (int'($unsigned($random(seed)) % 141) - 70) + 1;
            pattern = '0;
            if (run % 3 == 2)
                for (int i = 0; i < 256; i++)
                    pattern[i] = ($unsigned($random(seed)) % 20) == 0;
            calibrate(offset, pattern, final_p, final_n);
            if (pattern == '0)
                expect_codes(offset, final_p, final_n);
        end

        // bias_ok lost in the middle of a search
        offset_half = 81;
        noise = '0;
        @(negedge clk);
        released = 1'b1;
        edge_count = 0;
        pd = 1'b0;
        bias_ok = 1'b1;
        repeat (50) @(posedge clk);
        #2;
        bias_ok = 1'b0;
        #0.5;
        expect_reset_values("bias_ok low during the search");
        released = 1'b0;
        pd = 1'b1;
        bias_ok = 1'b1;
        calibrate(81, '0, final_p, final_n);
        expect_codes(81, final_p, final_n);

        // bias_ok lost for 140 ps after ready: ready falls and stays low, and the
        // search is held in reset with no second search
        offset_half = 21;
        noise = '0;
        @(negedge clk);
        released = 1'b0;
        edge_count = 0;
        ready_seen = 1'b0;
        pd = 1'b0;
        bias_ok = 1'b1;
        released = 1'b1;
        runs++;
        for (int cycle = 0; cycle < 200 && ready !== 1'b1; cycle++)
            @(negedge clk);
        if (ready !== 1'b1)
            fail("no ready before the bias loss");
        #2;
        bias_ok = 1'b0;
        #0.14;
        bias_ok = 1'b1;
        held_low = 1'b1;
        repeat (100) begin
            @(negedge clk);
            held_low &= ({cal, ready, byp, dp, dn} === {1'b1, 1'b0, 1'b1, 6'd1, 6'd1});
        end
        bias_ok = 1'b0;
        repeat (3) @(negedge clk);
        bias_ok = 1'b1;
        repeat (3) begin
            @(negedge clk);
            held_low &= ({cal, ready, byp, dp, dn} === {1'b1, 1'b0, 1'b1, 6'd1, 6'd1});
        end
        if (!held_low)
            fail("a lost bias_ok after ready did not hold ready low and the search in reset");
        pd = 1'b1;
        released = 1'b0;
        #1;
        expect_reset_values("pd after a lost bias_ok");
        calibrate(21, '0, final_p, final_n);
        expect_codes(21, final_p, final_n);

        $display("runs = %0d", runs);
        $display("readies = %0d", readies);
        $display("worst_ready_edge = %0d", worst_ready_edge);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $display("done");
        $finish;
    end

endmodule
