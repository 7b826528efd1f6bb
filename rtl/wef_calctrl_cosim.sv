module wef_calctrl_cosim (
    input  logic [3:0]  din,
    output logic [14:0] dout
);

    logic       cal;
    logic       ready;
    logic       byp;
    logic [5:0] dp;
    logic [5:0] dn;

    wef_calctrl calctrl (
        .clk    (din[0]),
        .pd     (din[1]),
        .bias_ok(din[2]),
        .q      (din[3]),
        .cal    (cal),
        .ready  (ready),
        .byp    (byp),
        .dp     (dp),
        .dn     (dn)
    );

    assign dout = {dn, dp, byp, ready, cal};

    // An asynchronous reset acts in this two-state model only on its edge, and
    // the reset is already low at the first evaluation while trk stays high in
    // power-down. Every flop therefore starts at its reset value here, as the
    // held reset would set it in silicon.
    initial begin
        calctrl.reset_pipe   = 2'b00;
        calctrl.state        = calctrl.SETTLE;
        calctrl.settle_count = '0;
        calctrl.sample_count = '0;
        calctrl.votes        = '0;
        calctrl.direction    = 1'b0;
        calctrl.dp           = 6'd1;
        calctrl.dn           = 6'd1;
        calctrl.cal          = 1'b1;
        calctrl.ready_q      = 1'b0;
        calctrl.lost         = 1'b0;
        calctrl.byp          = 1'b1;
        calctrl.enable       = 1'b1;
    end

endmodule
