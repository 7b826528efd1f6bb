`timescale 1ns / 1ps

module tb_calibrate;

    localparam real DARK_A = 0.1e-6;
    localparam real BIAS_START_NS = 70.0;
    localparam real POWER_DOWN_NS = 40.0;
    localparam real TIMEOUT_NS = 4000.0;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    // the bench starts running and then powers down, so the first pd is an edge of the reset
    logic       bias_ok = 1'b1;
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

    int  calibrations = 1;
    int  timeouts = 0;
    real released;
    real spread = 0.0;
    real offset = 0.0;
    int  spread_seed = 1;

    initial begin
        #0.5;
        if (!dut.loaded)
            $fatal(1, "tb_calibrate: no +model_params file");
        void'($value$plusargs("calibrations=%d", calibrations));
        void'($value$plusargs("spread=%f", spread));
        void'($value$plusargs("spread_seed=%d", spread_seed));
        offset = dut.comparator.offset_v;

        // each calibration may take its own comparator offset, uniform within the spread
        for (int run = 1; run <= calibrations; run++) begin
            if (spread > 0.0)
                dut.set_offset(offset + spread * ($dist_uniform(spread_seed, -1000000, 1000000) / 1.0e6));
            pd = 1'b1;
            bias_ok = 1'b0;
            #(POWER_DOWN_NS);
            pd = 1'b0;
            released = $realtime;
            #(BIAS_START_NS);
            bias_ok = 1'b1;
            fork
                wait (ready === 1'b1);
                #(TIMEOUT_NS);
            join_any
            disable fork;
            if (ready === 1'b1)
                $display("calibration %0d dp %0d dn %0d residual_mv %.4f ready_ns %.1f offset_mv %.4f",
                    run, dp, dn, 1e3 * dut.residual(), $realtime - released, 1e3 * dut.comparator.offset_v);
            else begin
                timeouts++;
                $display("calibration %0d timeout dp %0d dn %0d", run, dp, dn);
            end
            #20.0;
        end
        $display("timeouts %0d", timeouts);
        $display("done");
        $finish;
    end

endmodule
