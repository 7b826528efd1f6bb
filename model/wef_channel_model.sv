`timescale 1ns / 1ps

module wef_channel_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  real        iinp,
    input  real        iinn,
    input  real        vth,
    output logic       q,
    output logic       qb,
    output logic       ready,
    output logic       cal,
    output logic       byp,
    output logic [5:0] dp,
    output logic [5:0] dn
);

    real tia_gain_ohm;
    real tia_bandwidth_hz;
    real tia_offset_v;
    real istray = 0.0;
    bit  loaded = 1'b0;

    logic rst;
    logic trk;
    logic clks;
    logic clk1;
    real  tia;
    real  held;
    real  held_ref;
    real  iinp_lit;

    // internal reset, pd or a low bias_ok until ready
    assign rst = pd | (~bias_ok & ~ready);

    // stray light reaches one diode only
    assign iinp_lit = iinp + istray;

    wef_tia_model tia_model (
        .rst         (rst),
        .byp         (byp),
        .iinp        (iinp_lit),
        .iinn        (iinn),
        .gain_ohm    (tia_gain_ohm),
        .bandwidth_hz(tia_bandwidth_hz),
        .offset_v    (tia_offset_v),
        .diff        (tia)
    );

    wef_clockgen_model clockgen (
        .clk (clk),
        .rst (rst),
        .trk (trk),
        .clks(clks),
        .clk1(clk1)
    );

    wef_sampler_model sampler (
        .trk     (trk),
        .cal     (cal),
        .byp     (byp),
        .tia     (tia),
        .vth     (vth),
        .held    (held),
        .held_ref(held_ref)
    );

    wef_comparator_model comparator (
        .clk1    (clk1),
        .held    (held),
        .held_ref(held_ref),
        .dp      (dp),
        .dn      (dn),
        .q       (q),
        .qb      (qb)
    );

    wef_calctrl calctrl (
        .clk    (trk),
        .pd     (pd),
        .bias_ok(bias_ok),
        .q      (q),
        .cal    (cal),
        .ready  (ready),
        .byp    (byp),
        .dp     (dp),
        .dn     (dn)
    );

    // settings from outside
    task automatic set_stray(input real amps);
        istray = amps;
    endtask

    task automatic set_offset(input real volts);
        comparator.offset_v = volts;
    endtask

    task automatic set_noise(input bit on, input int seed);
        comparator.noise_on = on;
        comparator.seed = seed;
    endtask

    // the residual that a calibration leaves, at the present codes
    function automatic real residual();
        residual = comparator.trip(dp, dn) - (tia_gain_ohm * istray + tia_offset_v);
    endfunction

    // parameter file of "name value" lines and "trip_p code value" or
    // "trip_n code value" lines, one for every code 1 to 62 of each bank
    task automatic load(input string path);
        int    file;
        int    count;
        int    code;
        real   value;
        string name;
        bit    [4:0] seen;

        seen = '0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        while ($fscanf(file, "%s", name) == 1) begin
            if (name == "trip_p" || name == "trip_n") begin
                count = $fscanf(file, "%d %f", code, value);
                if (count != 2)
                    $fatal(1, "model: garbled %s line in %s", name, path);
                comparator.set_trip(name == "trip_n", code, value);
            end else begin
                count = $fscanf(file, "%f", value);
                if (count != 1)
                    $fatal(1, "model: garbled value of %s in %s", name, path);
                if (name == "tia_gain_ohm") begin
                    tia_gain_ohm = value;
                    seen[0] = 1'b1;
                end else if (name == "tia_bandwidth_hz") begin
                    tia_bandwidth_hz = value;
                    seen[1] = 1'b1;
                end else if (name == "tia_offset_v") begin
                    tia_offset_v = value;
                    seen[2] = 1'b1;
                end else if (name == "noise_rms_v") begin
                    comparator.noise_rms_v = value;
                    seen[3] = 1'b1;
                end else if (name == "decision_ns") begin
                    comparator.decision_ns = value;
                    seen[4] = 1'b1;
                end else if (name == "kick_v")
                    comparator.kick_v = value;
                else
                    $fatal(1, "model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "model: %s lacks a parameter (found %b of 5)", path, seen);
        if (!comparator.table_complete())
            $fatal(1, "model: %s lacks a trip for some code of 1 to 62", path);
        if (comparator.trip_p[1] != comparator.trip_n[1])
            $fatal(1, "model: the two tables disagree at codes 1 and 1");
        if (!(tia_bandwidth_hz > 0.0))
            $fatal(1, "model: bandwidth %g Hz is not positive", tia_bandwidth_hz);
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        real   amps;
        real   volts;
        int    seed;

        if ($value$plusargs("model_params=%s", path))
            load(path);
        if ($value$plusargs("istray=%f", amps))
            set_stray(amps);
        if ($value$plusargs("offset=%f", volts))
            set_offset(volts);
        if ($value$plusargs("seed=%d", seed))
            set_noise($test$plusargs("noise"), seed);
        else
            set_noise($test$plusargs("noise"), 1);
    end

endmodule
