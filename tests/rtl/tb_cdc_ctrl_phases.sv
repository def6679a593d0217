`timescale 1ns/1ps

// The comparator is scripted: a CMP edge placed 7 ns after CLK edge h reads as evaluation h. In the
// last group of conversions the front-end model drives CMP instead.
module tb_cdc_ctrl_phases;

    localparam real HALF_NS = 15.625;
    localparam real LATE_NS = 7.0;
    localparam real CODE_SPREAD = 1.5;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       START = 1'b0;
    logic [6:0] TRIM_OFFSET = 7'd0;
    logic [7:0] TRIM_GAIN = 8'd64;
    logic       CMP, model_cmp;
    logic       scripted_cmp = 1'b0;
    bit         modelled = 1'b0;
    logic [8:0] CODE;
    logic       DONE, ERR, REFP, REFN, FINE, S2ON, S3ON, S4SVG, DBLEN;

    assign CMP = modelled ? model_cmp : scripted_cmp;

    cdc_ctrl dut (.*);

    cdc_frontend_model frontend (
        .CLK, .REFP, .REFN, .FINE, .S2ON, .S3ON, .S4SVG, .DBLEN, .CMP(model_cmp)
    );

    always #(HALF_NS) CLK = !CLK;

    integer failures = 0;
    integer cases = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL case %0d at %0.3f ns: %s", cases, $realtime, what);
    endtask

    function automatic integer halves(input realtime span);
        return $rtoi(span / HALF_NS + 0.5);
    endfunction

    function automatic bit whole_halves(input realtime span);
        real rest;
        rest = span / HALF_NS - $floor(span / HALF_NS + 0.5);
        return rest < 0.001 && rest > -0.001;
    endfunction

    // edge records of one conversion
    realtime coarse_at, fine_on, fine_off, t1_on, t1_off, s2_off, steer_on, t2_on;

    always @(posedge FINE)  fine_on  = $realtime;
    always @(negedge FINE)  fine_off = $realtime;
    always @(posedge REFP)  t1_on    = $realtime;
    always @(negedge REFP)  t1_off   = $realtime;
    always @(negedge S2ON)  s2_off   = $realtime;
    always @(posedge S4SVG) steer_on = $realtime;
    always @(posedge REFN)  t2_on    = $realtime;

    // Drives CMP through one conversion. A negative count never ends that phase.
    task automatic comparator(input bit above, input integer coarse_halves, input bit stuck_high,
                              input integer fine_halves, input integer n2_halves);
        scripted_cmp = above;
        @(posedge REFP or posedge REFN);
        coarse_at = $realtime;
        if (coarse_halves < 0) return;
        #(coarse_halves * HALF_NS + LATE_NS) scripted_cmp = !above;
        if (!above) begin
            @(posedge REFP);
            if (!stuck_high) #(LATE_NS) scripted_cmp = 1'b0;
        end

        @(posedge FINE);
        if (fine_halves < 0) return;
        #(fine_halves * HALF_NS + LATE_NS) scripted_cmp = 1'b1;
        @(negedge FINE);
        #100 scripted_cmp = 1'b0;

        @(posedge S4SVG);
        @(posedge REFN);
        if (n2_halves >= 0) #(n2_halves * HALF_NS + LATE_NS) scripted_cmp = 1'b1;
    endtask

    // Starts a conversion and waits for DONE. The scripted comparator runs unless the model drives CMP.
    task automatic run(input bit above, input integer coarse_halves, input bit stuck_high,
                       input integer fine_halves, input integer n2_halves);
        realtime started;

        cases = cases + 1;
        coarse_at = 0; fine_on = 0; fine_off = 0; t1_on = 0; t1_off = 0; s2_off = 0; steer_on = 0; t2_on = 0;
        @(negedge CLK) START = 1'b1;
        started = $realtime;
        @(negedge CLK) START = 1'b0;
        fork
            if (modelled) begin
                @(posedge REFP or posedge REFN);
                coarse_at = $realtime;
            end else
                comparator(above, coarse_halves, stuck_high, fine_halves, n2_halves);
        join_none
        fork
            @(posedge DONE);
            #30000;
        join_any
        disable fork;
        #1;
        if (!DONE) fail("no DONE");
        if (halves(coarse_at - started) != 5) fail($sformatf("coarse autozero began %0d half clocks after START was sampled", halves(coarse_at - started) - 1));
    endtask

    // A negative evaluation number is not known beforehand. FINE must then last whole half clocks.
    task automatic check_phases(input integer fine_halves);
        realtime t1_expected;
        integer  last_rise;

        if (fine_halves >= 0 && halves(fine_off - fine_on) != fine_halves + 2)
            fail($sformatf("FINE lasted %0d half clocks for evaluation %0d", halves(fine_off - fine_on), fine_halves));
        if (fine_halves < 0 && (!whole_halves(fine_off - fine_on) || halves(fine_off - fine_on) < 2))
            fail($sformatf("FINE lasted %0.3f ns", fine_off - fine_on));
        t1_expected = (448 + TRIM_GAIN) * HALF_NS;
        if (!whole_halves(t1_off - t1_on) || halves(t1_off - t1_on) != 448 + TRIM_GAIN)
            fail($sformatf("T1 lasted %0.3f ns, expected %0.3f ns", t1_off - t1_on, t1_expected));
        last_rise = halves(t1_off - t1_on) / 2;
        if (halves(s2_off - t1_on) != 2 * (last_rise + 8)) fail("S2 did not open 8 clocks after T1");
        if (halves(steer_on - s2_off) != 2) fail("S4 did not steer 1 clock after S2 opened");
        if (halves(t2_on - steer_on) != 2) fail("T2 did not start 1 clock after S4 steered");
    endtask

    task automatic finish;
        @(posedge CLK) #1;
        if (DONE) fail("DONE longer than one clock");
        repeat (12) @(posedge CLK);
    endtask

    task automatic convert(input bit above, input integer coarse_halves, input bit stuck_high,
                           input integer fine_halves, input integer n2_halves,
                           input integer expect_code, input bit expect_err);
        run(above, coarse_halves, stuck_high, fine_halves, n2_halves);
        if ($signed(CODE) != expect_code) fail($sformatf("CODE %0d, expected %0d", $signed(CODE), expect_code));
        if (ERR !== expect_err) fail($sformatf("ERR %b, expected %b", ERR, expect_err));
        if (coarse_halves >= 0 && coarse_halves < 250 && fine_halves >= 0 && !stuck_high) check_phases(fine_halves);
        finish();
    endtask

    // The model's comparator decides. CODE is held to the ideal dual-slope code, in which N2 is
    // T1 * C2 / (C1 + C2 + CG) half clocks plus R's delay.
    task automatic convert_model(input real kx, input real cg_pf);
        integer preset;
        real    ideal;

        frontend.sensor(kx, cg_pf);
        modelled = 1'b1;
        run(1'b0, 0, 1'b0, 0, 0);
        preset = 256 + $signed(TRIM_OFFSET);
        ideal = preset - (448 + TRIM_GAIN) * frontend.c2 / (frontend.c1 + frontend.c2 + frontend.cg)
                - frontend.R_DELAY_NS / HALF_NS;
        $display("model kx %0.2f cg %0.1f pF: CODE %0d, ideal %0.2f", kx, cg_pf, $signed(CODE), ideal);
        if ($signed(CODE) > ideal + CODE_SPREAD || $signed(CODE) < ideal - CODE_SPREAD)
            fail($sformatf("CODE %0d at Kx %0.2f, ideal %0.2f", $signed(CODE), kx, ideal));
        if (ERR !== 1'b0) fail($sformatf("ERR at Kx %0.2f", kx));
        check_phases(-1);
        modelled = 1'b0;
        finish();
    endtask

    initial begin
        RST_N = 1'b0;
        #40 RST_N = 1'b1;
        repeat (3) @(posedge CLK);

        // N2 on even and odd half clocks, both coarse directions, even and odd T1
        TRIM_GAIN = 8'd64;  TRIM_OFFSET = 7'd0;
        convert(1'b1, 6, 1'b0, 20, 300, -44, 1'b0);
        convert(1'b0, 5, 1'b0, 21, 301, -45, 1'b0);
        TRIM_GAIN = 8'd255; TRIM_OFFSET = 7'sd63;
        convert(1'b1, 0, 1'b0, 0, 527, -208, 1'b0);
        TRIM_GAIN = 8'd1;   TRIM_OFFSET = -7'sd64;
        convert(1'b0, 1, 1'b0, 1, 17, 175, 1'b0);

        // saturation edges, P = 256
        TRIM_GAIN = 8'd64;  TRIM_OFFSET = 7'd0;
        convert(1'b1, 3, 1'b0, 9, 1, 255, 1'b1);
        convert(1'b1, 3, 1'b0, 9, 16, 240, 1'b0);
        convert(1'b1, 3, 1'b0, 9, 15, 241, 1'b1);
        convert(1'b1, 3, 1'b0, 9, 512, -256, 1'b0);
        convert(1'b1, 3, 1'b0, 9, 513, -256, 1'b1);
        TRIM_OFFSET = 7'sd63;
        convert(1'b1, 3, 1'b0, 9, 64, 255, 1'b0);
        convert(1'b1, 3, 1'b0, 9, 63, 255, 1'b1);

        // comparator high at the first T2 evaluation, and never
        convert(1'b1, 3, 1'b0, 9, 0, 255, 1'b1);
        TRIM_OFFSET = 7'd0;
        convert(1'b1, 3, 1'b0, 9, -1, -256, 1'b1);
        convert(1'b1, 3, 1'b0, 9, 1022, -256, 1'b1);

        // time-outs and a back-off that fails, each followed by a clean conversion
        convert(1'b1, -1, 1'b0, 9, 300, -256, 1'b1);
        convert(1'b0, 4, 1'b0, 9, 300, -44, 1'b0);
        convert(1'b0, 4, 1'b0, -1, 300, -256, 1'b1);
        convert(1'b0, 4, 1'b0, 9, 300, -44, 1'b0);
        convert(1'b0, 4, 1'b1, 9, 300, -256, 1'b1);
        convert(1'b1, 256, 1'b0, 9, 300, -256, 1'b1);
        convert(1'b1, 2, 1'b0, 9, 300, -44, 1'b0);

        // the front-end model's comparator at both signs of Kx, trimmed and untrimmed
        TRIM_GAIN = 8'd64;  TRIM_OFFSET = 7'd0;
        convert_model(0.0, 0.0);
        convert_model(0.5, 0.0);
        convert_model(-0.5, 0.0);
        convert_model(0.0, 1.0);
        TRIM_GAIN = 8'd201; TRIM_OFFSET = -7'sd20;
        convert_model(0.25, 0.0);
        TRIM_GAIN = 8'd0;   TRIM_OFFSET = 7'sd63;
        convert_model(-0.75, 0.0);
        if (frontend.conflicts != 0) fail("REFP and REFN overlapped in the model");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "FAIL: %0d failures", failures);
        $display("PASS");
        $finish;
    end

endmodule
