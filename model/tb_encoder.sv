`timescale 1ns / 1ps

module tb_encoder;

    localparam real DARK_A = 0.1e-6;
    localparam real LIT_A = 1.0e-6;
    localparam real SWING_A = 2.0e-6;
    localparam real THRESHOLD_V = 0.1;
    // 500 kHz detuned by 0.5%, so that the crossings walk through every phase of the 16 ns
    // comparator cycle instead of meeting it at one phase in every period
    localparam real PERIOD_NS = 2000.0 + 16.0 * 0.6180339887;
    localparam real PI = 3.14159265358979;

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

    int  periods = 1000;
    real start;
    real rise_at;
    real fall_at;
    bit  running = 1'b0;
    int  rises = 0;
    int  falls = 0;

    // ideal crossings of the threshold by gain times the input, within a period
    function automatic real crossing(input bit rising);
        real share;
        share = THRESHOLD_V / (SWING_A * dut.tia_gain_ohm);
        if (share >= 1.0)
            $fatal(1, "tb_encoder: the full-scale swing does not reach the threshold");
        crossing = (rising ? $acos(-share) : 2.0 * PI - $acos(share)) / (2.0 * PI) * PERIOD_NS;
    endfunction

    // photocurrents in antiphase and a threshold of +100 mV while rising, -100 mV while falling
    always #1.0
        if (running) begin
            real phase;
            phase = ($realtime - start) / PERIOD_NS;
            iinp = LIT_A - 0.5 * SWING_A * $cos(2.0 * PI * phase);
            iinn = LIT_A + 0.5 * SWING_A * $cos(2.0 * PI * phase);
            vth = (phase - $floor(phase) < 0.5) ? THRESHOLD_V : -THRESHOLD_V;
        end

    // every edge of q against the ideal crossing of its own period
    always @(q)
        if (running && (q === 1'b0 || q === 1'b1)) begin
            real since;
            int  period;
            since = $realtime - start;
            period = $floor(since / PERIOD_NS);
            if (q) begin
                rises++;
                $display("edge rise %0d %.3f", period, since - period * PERIOD_NS - rise_at);
            end else begin
                falls++;
                $display("edge fall %0d %.3f", period, since - period * PERIOD_NS - fall_at);
            end
        end

    initial begin
        #0.5;
        if (!dut.loaded)
            $fatal(1, "tb_encoder: no +model_params file");
        void'($value$plusargs("periods=%d", periods));
        rise_at = crossing(1'b1);
        fall_at = crossing(1'b0);

        pd = 1'b1;
        #40.0;
        pd = 1'b0;
        #70.0;
        bias_ok = 1'b1;
        fork
            wait (ready === 1'b1);
            #4000.0;
        join_any
        disable fork;
        if (ready !== 1'b1)
            $fatal(1, "tb_encoder: calibration did not finish");
        $display("calibration dp %0d dn %0d residual_mv %.4f", dp, dn, 1e3 * dut.residual());

        // the led starts at the bottom of the signal, where q is low
        @(posedge clk);
        #0.5;
        start = $realtime;
        running = 1'b1;
        #(periods * PERIOD_NS);
        running = 1'b0;
        $display("rises %0d", rises);
        $display("falls %0d", falls);
        $display("done");
        $finish;
    end

endmodule
