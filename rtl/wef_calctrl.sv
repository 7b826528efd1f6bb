module wef_calctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       q,
    output logic       cal,
    output logic       ready,
    output logic       byp,
    output logic [5:0] dp,
    output logic [5:0] dn
);

    localparam int SETTLE_CYCLES = 28;
    localparam int BYPASS_CYCLES = 4;
    // cycles from the fall of cal to ready: a threshold filtered by 10 kohm and
    // 10 pF recovers from the calibration sag with 100 ns, so eight cycles
    // (128 ns) leave it within 0.75 mV where two cycles left 1.8 mV
    localparam int RELEASE_CYCLES = 8;
    localparam logic [5:0] CODE_FIRST = 6'd1;
    localparam logic [5:0] CODE_LAST = 6'd62;

    typedef enum logic [2:0] {
        SETTLE,
        FIRST,
        SEARCH,
        CHECK,
        FINISH,
        DONE
    } state_t;

    logic       reset_n;
    logic [1:0] reset_pipe;
    logic       sync_reset_n;
    logic       enable;
    logic       gate;
    logic       gclk;

    state_t     state;
    logic [4:0] settle_count;
    logic [1:0] sample_count;
    logic [2:0] release_count;
    logic [2:0] votes;
    logic       direction;
    logic       ready_q;
    logic       lost;

    logic [5:0] moving;
    logic       last_step;
    logic       first_majority;
    logic       flip_majority;

    // A low bias_ok resets the search from any power-up state. A loss after
    // ready then holds the search in reset until the next power-down, so no
    // second search starts with the LED on.
    assign reset_n = ~pd & bias_ok & ~lost;

    // ready_q is cleared by pd alone, so it is still steady when bias_ok falls
    always_ff @(negedge bias_ok or posedge pd)
        if (pd)
            lost <= 1'b0;
        else if (ready_q)
            lost <= 1'b1;

    assign ready = ready_q & ~lost & bias_ok;

    // The gate is also held open by the reset itself, so the synchronizer and
    // every flop see clock edges while reset is asserted. Verilator starts with
    // the reset already low and sees no edge, so it relies on those clocks.
    // A recorded loss closes the gate, since the search then stays in reset.
    assign gate = (enable | ~sync_reset_n) & ~lost;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(gate)
    );

    // reset synchronizer
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign sync_reset_n = reset_pipe[1];

    assign moving    = direction ? dp : dn;
    assign last_step = (moving == CODE_LAST - 6'd1);

    // the first decision is a vote of three and a candidate flip one of five,
    // the last sample being the one at this edge
    assign first_majority = (votes + {2'b0, q}) >= 3'd2;
    assign flip_majority  = (votes + {2'b0, q != direction}) >= 3'd3;

    // q is taken without a synchronizer because the SR latch holds it from
    // the decision phase through the rising edge of trk
    always_ff @(posedge gclk or negedge sync_reset_n)
        if (!sync_reset_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            sample_count <= '0;
            release_count <= '0;
            votes        <= '0;
            direction    <= 1'b0;
            dp           <= CODE_FIRST;
            dn           <= CODE_FIRST;
            cal          <= 1'b1;
            byp          <= 1'b1;
            enable       <= 1'b1;
        end else begin
            case (state)
                SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == 5'(BYPASS_CYCLES - 1))
                        byp <= 1'b0;
                    if (settle_count == 5'(SETTLE_CYCLES - 1))
                        state <= FIRST;
                end

                FIRST: begin
                    sample_count <= sample_count + 2'd1;
                    votes        <= votes + {2'b0, q};
                    if (sample_count == 2'd2) begin
                        sample_count <= '0;
                        votes        <= '0;
                        direction    <= first_majority;
                        if (first_majority)
                            dp <= dp + 6'd1;
                        else
                            dn <= dn + 6'd1;
                        state <= SEARCH;
                    end
                end

                SEARCH: begin
                    if (q == direction) begin
                        if (direction)
                            dp <= dp + 6'd1;
                        else
                            dn <= dn + 6'd1;
                        if (last_step) begin
                            cal   <= 1'b0;
                            state <= FINISH;
                        end
                    end else begin
                        votes <= 3'd1;
                        state <= CHECK;
                    end
                end

                // a disagreeing sample is voted on four more times at the same code
                CHECK: begin
                    sample_count <= sample_count + 2'd1;
                    votes        <= votes + {2'b0, q != direction};
                    if (sample_count == 2'd3) begin
                        sample_count <= '0;
                        votes        <= '0;
                        if (flip_majority) begin
                            cal   <= 1'b0;
                            state <= FINISH;
                        end else begin
                            if (direction)
                                dp <= dp + 6'd1;
                            else
                                dn <= dn + 6'd1;
                            if (last_step) begin
                                cal   <= 1'b0;
                                state <= FINISH;
                            end else
                                state <= SEARCH;
                        end
                    end
                end

                // q is decided against the threshold for RELEASE_CYCLES
                // cycles before ready, while the threshold pins recover
                FINISH: begin
                    release_count <= release_count + 3'd1;
                    if (release_count == 3'(RELEASE_CYCLES - 1)) begin
                        release_count <= '0;
                        state         <= DONE;
                    end
                end

                DONE: enable <= 1'b0;

                default: state <= SETTLE;
            endcase
        end

    always_ff @(posedge gclk or posedge pd)
        if (pd)
            ready_q <= 1'b0;
        else if (state == FINISH && release_count == 3'(RELEASE_CYCLES - 1))
            ready_q <= 1'b1;

endmodule
