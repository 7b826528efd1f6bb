`timescale 1ns / 1ps

module tb_logic_model;

    localparam real DARK_A = 0.1e-6;
    localparam real POWER_DOWN_NS = 40.0;
    localparam real BIAS_START_NS = 70.0;
    localparam real WAKE_NS = 2000.0;
    localparam real TIMEOUT_NS = 4000.0;
    localparam int SETTLE_CYCLES = 28;
    localparam int BYPASS_CYCLES = 4;
    localparam int RELEASE_CYCLES = 8;
    localparam int CODE_LAST = 62;
    localparam int HELD_CYCLES = 100;

    // disturbances
    localparam int NONE = 0;
    localparam int PD_PULSE = 1;
    localparam int BIAS_LOSS = 2;

    logic       clk = 1'b0;
    // unknown until the first power-down, as at power-up
    logic       pd;
    logic       bias_ok;
    real        iinp = DARK_A;
    real        iinn = DARK_A;
    real        vth = 0.0;
    logic       q;
    logic       qb;
    logic       ready;
    logic       cal;
    logic       byp;
    logic [5:0] dp;
    logic [5:0] dn;

    wef_channel_model dut (.*);

    always #2.0 clk = ~clk;

    int failures = 0;
    int calibrations = 0;
    int edge_checks = 0;
    int disturbances = 0;
    int reached_last = 0;
    int residual_checks = 0;
    int split_votes = 0;
    int outvoted = 0;
    int seed = 20261226;

    // expected outputs, compared after every rise of trk
    logic       checking = 1'b0;
    logic       exp_cal;
    logic       exp_ready;
    logic       exp_byp;
    logic [5:0] exp_dp;
    logic [5:0] exp_dn;
    logic       after_ready = 1'b0;
    int         edge_count = 0;
    int         gclk_rises = 0;

    string case_name;

    task automatic fail(string what);
        failures++;
        $display("FAIL %0s at %0.1f ns, edge %0d: %0s", case_name, $realtime, edge_count, what);
    endtask

    always @(posedge dut.trk) edge_count++;
    always @(posedge dut.calctrl.gclk) gclk_rises++;

    always @(negedge dut.trk)
        if (checking) begin
            edge_checks++;
            if ({cal, ready, byp, dp, dn} !== {exp_cal, exp_ready, exp_byp, exp_dp, exp_dn})
                fail($sformatf("cal=%b ready=%b byp=%b dp=%0d dn=%0d, reference cal=%b ready=%b byp=%b dp=%0d dn=%0d",
                    cal, ready, byp, dp, dn, exp_cal, exp_ready, exp_byp, exp_dp, exp_dn));
        end

    always @(dp or dn or cal or byp)
        if (after_ready)
            fail($sformatf("outputs moved after ready: cal=%b byp=%b dp=%0d dn=%0d", cal, byp, dp, dn));

    task automatic expect_reset(string where);
        if ({cal, ready, byp, dp, dn} !== {1'b1, 1'b0, 1'b1, 6'd1, 6'd1})
            fail($sformatf("%0s: cal=%b ready=%b byp=%b dp=%b dn=%b are not the reset values",
                where, cal, ready, byp, dp, dn));
    endtask

    // the search, stepped by the same decisions that the logic takes at each rise of trk
    task automatic reference_step(input logic direction, inout logic stopped);
        if (direction)
            exp_dp = exp_dp + 6'd1;
        else
            exp_dn = exp_dn + 6'd1;
        if ((direction ? exp_dp : exp_dn) == CODE_LAST) begin
            exp_cal = 1'b0;
            stopped = 1'b1;
        end
    endtask

    task automatic reference_search(output logic direction, output logic flipped);
        int   ones;
        int   against;
        logic stopped;

        exp_cal   = 1'b1;
        exp_ready = 1'b0;
        exp_byp   = 1'b1;
        exp_dp    = 6'd1;
        exp_dn    = 6'd1;
        stopped   = 1'b0;
        flipped   = 1'b0;
        checking  = 1'b1;

        // reset synchronizer, then the settle count with the rf bypass closed at first
        repeat (2) @(posedge dut.trk);
        for (int cycle = 1; cycle <= SETTLE_CYCLES; cycle++) begin
            @(posedge dut.trk);
            if (cycle == BYPASS_CYCLES)
                exp_byp = 1'b0;
        end

        ones = 0;
        repeat (3) begin
            @(posedge dut.trk);
            ones += (dut.q === 1'b1);
        end
        direction = (ones >= 2);
        split_votes += (ones == 1 || ones == 2);
        reference_step(direction, stopped);

        while (!stopped) begin
            @(posedge dut.trk);
            if (dut.q === direction)
                reference_step(direction, stopped);
            else begin
                against = 1;
                repeat (4) begin
                    @(posedge dut.trk);
                    against += (dut.q !== direction);
                end
                if (against >= 3) begin
                    exp_cal = 1'b0;
                    stopped = 1'b1;
                    flipped = 1'b1;
                end else begin
                    outvoted++;
                    reference_step(direction, stopped);
                end
            end
        end

        repeat (RELEASE_CYCLES) @(posedge dut.trk);
        exp_ready = 1'b1;
        @(negedge dut.trk);
    endtask

    // with no noise the trip lies within one step past the input, on the side of the flip
    task automatic check_residual(logic direction, logic flipped);
        real residual;
        real step;

        residual = dut.residual();
        if (direction)
            step = dut.comparator.trip(dp, dn) - dut.comparator.trip(dp - 6'd1, dn);
        else
            step = dut.comparator.trip(dp, dn - 6'd1) - dut.comparator.trip(dp, dn);
        residual_checks++;
        if (!direction)
            residual = -residual;
        if (residual > step || (flipped && residual <= 0.0))
            fail($sformatf("residual %.4f mV against a last step of %.4f mV, %0s bank, %0s",
                1e3 * (direction ? residual : -residual), 1e3 * step, direction ? "dp" : "dn",
                flipped ? "flipped" : "at the last code"));
    endtask

    task automatic power_down();
        checking = 1'b0;
        after_ready = 1'b0;
        pd = 1'b1;
        bias_ok = 1'b0;
        #1;
        expect_reset("pd high");
        #(POWER_DOWN_NS - 1.0);
    endtask

    // a wake-up from power-down, and one disturbance at a given edge of the search
    task automatic calibrate(string name, real offset_mv, real stray_na, bit noisy, int noise_seed,
                             int disturbance, int at_edge, real lasting_ns);
        real  released;
        real  ready_ns;
        logic direction;
        logic flipped;
        bit   finished;
        int   rises_before;

        case_name = name;
        dut.set_offset(offset_mv * 1e-3);
        dut.set_stray(stray_na * 1e-9);
        dut.set_noise(noisy, noise_seed);
        power_down();

        pd = 1'b0;
        released = $realtime;
        #(BIAS_START_NS);
        bias_ok = 1'b1;
        edge_count = 0;

        finished = 1'b0;
        fork
            begin
                reference_search(direction, flipped);
                finished = 1'b1;
            end
            begin
                if (disturbance == NONE)
                    #(TIMEOUT_NS);
                else begin
                    wait (edge_count == at_edge);
                    #(5.0);
                end
            end
        join_any
        disable fork;

        if (disturbance != NONE && !finished) begin
            disturbances++;
            checking = 1'b0;
            // pd takes the bias down with it
            if (disturbance == PD_PULSE)
                pd = 1'b1;
            bias_ok = 1'b0;
            #0.1;
            expect_reset(disturbance == PD_PULSE ? "pd pulse in the search" : "bias_ok lost in the search");
            #(lasting_ns - 0.1);
            if (disturbance == PD_PULSE) begin
                pd = 1'b0;
                released = $realtime;
                #(BIAS_START_NS);
            end else
                released = $realtime - BIAS_START_NS;

            // the search starts again from the reset state
            bias_ok = 1'b1;
            edge_count = 0;
            fork
                begin
                    reference_search(direction, flipped);
                    finished = 1'b1;
                end
                #(TIMEOUT_NS);
            join_any
            disable fork;
        end else if (disturbance != NONE)
            fail($sformatf("search ended before the disturbance at edge %0d", at_edge));

        if (!finished || ready !== 1'b1) begin
            fail("no ready");
            return;
        end
        calibrations++;
        ready_ns = $realtime - released;
        if (!noisy && ready_ns > WAKE_NS)
            fail($sformatf("ready %.1f ns after the release", ready_ns));
        if ((direction ? dp : dn) == CODE_LAST)
            reached_last++;
        if (!noisy)
            check_residual(direction, flipped);

        // codes and cal held, clock gate closed after the edge that leaves the release count
        after_ready = 1'b1;
        @(posedge dut.trk);
        #1;
        rises_before = gclk_rises;
        repeat (6) @(negedge dut.trk);
        if (gclk_rises != rises_before)
            fail($sformatf("clock gate still open after ready, %0d gated edges", gclk_rises - rises_before));
        if (ready !== 1'b1)
            fail("ready did not hold");
    endtask

    // a loss of bias after ready, either a short pulse or held, then pd
    task automatic lose_bias_after_ready(real lasting_ns);
        bit held_low;
        int rises_before;

        after_ready = 1'b0;
        checking = 1'b0;
        bias_ok = 1'b0;
        #(lasting_ns);
        if (ready !== 1'b0)
            fail("ready still high during the bias loss");
        bias_ok = 1'b1;
        held_low = 1'b1;
        rises_before = gclk_rises;
        repeat (HELD_CYCLES) begin
            @(negedge dut.trk);
            held_low &= ({cal, ready, byp, dp, dn} === {1'b1, 1'b0, 1'b1, 6'd1, 6'd1});
        end
        if (!held_low)
            fail($sformatf("a bias loss of %.2f ns after ready did not hold ready low and the search in reset",
                lasting_ns));
        if (gclk_rises != rises_before)
            fail($sformatf("clock gate open after the bias loss, %0d gated edges", gclk_rises - rises_before));
    endtask

    real offset_mv;
    real stray_na;
    int  at_edge;

    initial begin
        #0.5;
        if (!dut.loaded)
            $fatal(1, "tb_logic_model: no +model_params file");

        // search to either end of the range, with the trip beyond it
        calibrate("last code dp", -80.0, 0.0, 1'b0, 1, NONE, 0, 0.0);
        if (dp != CODE_LAST || dn != 6'd1)
            fail($sformatf("dp=%0d dn=%0d, expected dp at %0d", dp, dn, CODE_LAST));
        calibrate("last code dn", 80.0, 0.0, 1'b0, 1, NONE, 0, 0.0);
        if (dn != CODE_LAST || dp != 6'd1)
            fail($sformatf("dp=%0d dn=%0d, expected dn at %0d", dp, dn, CODE_LAST));

        // the trip inside the last step of either bank
        offset_mv = -1e3 * (dut.comparator.trip_p[CODE_LAST] + dut.comparator.trip_p[CODE_LAST - 1]) / 2.0;
        calibrate("flip at the last step dp", offset_mv, 0.0, 1'b0, 1, NONE, 0, 0.0);
        offset_mv = -1e3 * (dut.comparator.trip_n[CODE_LAST] + dut.comparator.trip_n[CODE_LAST - 1]) / 2.0;
        calibrate("flip at the last step dn", offset_mv, 0.0, 1'b0, 1, NONE, 0, 0.0);

        // random comparator offsets
        for (int run = 0; run < 40; run++) begin
            offset_mv = 45.0 * ($dist_uniform(seed, -1000000, 1000000) / 1.0e6);
            calibrate($sformatf("offset %0d", run), offset_mv, 0.0, 1'b0, 1, NONE, 0, 0.0);
        end

        // stray light of either sign
        for (int run = 0; run < 12; run++) begin
            offset_mv = 20.0 * ($dist_uniform(seed, -1000000, 1000000) / 1.0e6);
            stray_na = (run % 2) ? -200.0 : 200.0;
            calibrate($sformatf("stray %0d", run), offset_mv, stray_na, 1'b0, 1, NONE, 0, 0.0);
        end

        // decision noise at the model's level and at four times it
        for (int run = 0; run < 24; run++) begin
            offset_mv = 40.0 * ($dist_uniform(seed, -1000000, 1000000) / 1.0e6);
            if (run == 12)
                dut.comparator.noise_rms_v = 4.0 * dut.comparator.noise_rms_v;
            calibrate($sformatf("noise %0d", run), offset_mv, 200.0 * (run % 3 - 1), 1'b1, 1000 + run,
                NONE, 0, 0.0);
        end
        dut.comparator.noise_rms_v = dut.comparator.noise_rms_v / 4.0;

        // pd pulses through the settle count, the vote, the search and the release count
        for (int run = 0; run < 16; run++) begin
            offset_mv = 45.0 * ($dist_uniform(seed, -1000000, 1000000) / 1.0e6);
            at_edge = 1 + $dist_uniform(seed, 0, 44);
            calibrate($sformatf("pd pulse %0d", run), offset_mv, 0.0, run % 4 == 3, 2000 + run,
                PD_PULSE, at_edge, 5.0 + $dist_uniform(seed, 0, 60));
        end

        // bias_ok lost before ready, short and long
        for (int run = 0; run < 8; run++) begin
            offset_mv = 45.0 * ($dist_uniform(seed, -1000000, 1000000) / 1.0e6);
            at_edge = 1 + $dist_uniform(seed, 0, 44);
            calibrate($sformatf("bias loss %0d", run), offset_mv, 0.0, 1'b0, 1,
                BIAS_LOSS, at_edge, (run % 2) ? 0.14 : 40.0);
        end

        // bias_ok lost after ready: no second search, ready low until pd
        calibrate("bias pulse after ready", 10.0, 200.0, 1'b0, 1, NONE, 0, 0.0);
        lose_bias_after_ready(0.14);
        calibrate("held bias loss after ready", -10.0, -200.0, 1'b0, 1, NONE, 0, 0.0);
        lose_bias_after_ready(100.0);
        calibrate("after the bias loss", 5.0, 0.0, 1'b0, 1, NONE, 0, 0.0);

        power_down();
        $display("calibrations = %0d", calibrations);
        $display("disturbances = %0d", disturbances);
        $display("reached_last = %0d", reached_last);
        $display("residual_checks = %0d", residual_checks);
        $display("split_votes = %0d", split_votes);
        $display("outvoted = %0d", outvoted);
        $display("edge_checks = %0d", edge_checks);
        $display("failures = %0d", failures);
        $display("done");
        $finish;
    end

endmodule
