`timescale 1ns/1ps

`ifndef LOGIC_CASES
`define LOGIC_CASES "tests/cases/logic_cases.csv"
`endif

// The front-end model works the autozero and T1. From STEER on the comparator is scripted, so that it
// first reads high at the row's T2 evaluation: a CMP edge placed 7 ns after CLK edge h reads as
// evaluation h, and edge 0 is the one on which REFN rises.
module tb_cdc_ctrl_cases;

    localparam real    HALF_NS = 15.625;
    localparam real    LATE_NS = 7.0;
    localparam string  HEADER  = "trim_gain,trim_offset,first_high,t1_halves,n2,code,err";
    localparam integer COLUMNS = 7;
    localparam integer NEVER   = -1;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       START = 1'b0;
    logic [6:0] TRIM_OFFSET = 7'd0;
    logic [7:0] TRIM_GAIN = 8'd64;
    logic       CMP, model_cmp;
    logic       scripting = 1'b0, scripted_cmp = 1'b0;
    logic [8:0] CODE;
    logic       DONE, ERR, REFP, REFN, FINE, S2ON, S3ON, S4SVG, DBLEN;

    assign CMP = scripting ? scripted_cmp : model_cmp;

    cdc_ctrl dut (.*);

    cdc_frontend_model frontend (
        .CLK, .REFP, .REFN, .FINE, .S2ON, .S3ON, .S4SVG, .DBLEN, .CMP(model_cmp)
    );

    always #(HALF_NS) CLK = !CLK;

    integer failures = 0;
    integer cases = 0;
    integer line_number = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL line %0d at %0.3f ns: %s", line_number, $realtime, what);
    endtask

    function automatic integer halves(input realtime span);
        return $rtoi(span / HALF_NS + 0.5);
    endfunction

    function automatic bit whole_halves(input realtime span);
        real rest;
        rest = span / HALF_NS - $floor(span / HALF_NS + 0.5);
        return rest < 0.001 && rest > -0.001;
    endfunction

    // csv fields
    string  fields [0:COLUMNS];
    integer field_count;

    task automatic split(input string line);
        integer first;
        first = 0;
        field_count = 0;
        for (int i = 0; i <= line.len(); i++)
            if (i == line.len() || line[i] == ",") begin
                if (field_count <= COLUMNS) fields[field_count] = line.substr(first, i - 1);
                field_count = field_count + 1;
                first = i + 1;
            end
    endtask

    // Accepts an optional minus and digits only, because $sscanf reads "3x" as 3.
    task automatic read_integer(input string text, output bit good, output integer value);
        integer first;
        value = 0;
        first = text.len() > 0 && text[0] == "-";
        good = text.len() > first;
        for (int i = first; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") good = 1'b0;
        if (good) good = $sscanf(text, "%d", value) == 1;
    endtask

    // A carriage return is matched as 13, because SystemVerilog has no escape for it.
    function automatic string trimmed(input string line);
        integer last;
        last = line.len() - 1;
        while (last >= 0 && (line[last] == "\n" || line[last] == 8'd13 || line[last] == " ")) last = last - 1;
        return line.substr(0, last);
    endfunction

    // edge records of one conversion
    realtime t1_on, t1_off;

    always @(posedge REFP) t1_on  = $realtime;
    always @(negedge REFP) t1_off = $realtime;

    task automatic comparator(input integer first_high);
        @(posedge S4SVG);
        scripted_cmp = 1'b0;
        scripting = 1'b1;
        @(posedge REFN);
        if (first_high != NEVER) #(first_high * HALF_NS + LATE_NS) scripted_cmp = 1'b1;
    endtask

    task automatic convert(input integer trim_gain, input integer trim_offset, input integer first_high,
                           input integer expect_t1, input integer expect_code, input bit expect_err);
        realtime started;
        bit      finished;

        cases = cases + 1;
        TRIM_GAIN = trim_gain[7:0];
        TRIM_OFFSET = trim_offset[6:0];
        t1_on = 0; t1_off = 0;
        @(negedge CLK) START = 1'b1;
        started = $realtime;
        @(negedge CLK) START = 1'b0;
        finished = 1'b0;
        fork
            comparator(first_high);
        join_none
        fork
            begin
                @(posedge DONE);
                finished = 1'b1;
            end
            #60000;
        join_any
        disable fork;
        #1;

        if (!finished) fail("no DONE within 60 us");
        if ($signed(CODE) !== expect_code) fail($sformatf("CODE %0d, expected %0d", $signed(CODE), expect_code));
        if (ERR !== expect_err) fail($sformatf("ERR %b, expected %b", ERR, expect_err));
        if (!(t1_on > started && t1_off > t1_on))
            fail("no REFP pulse recorded for T1");
        else if (!whole_halves(t1_off - t1_on) || halves(t1_off - t1_on) != expect_t1)
            fail($sformatf("REFP high for %0.3f ns in T1, expected %0d half clocks", t1_off - t1_on, expect_t1));

        scripting = 1'b0;
        repeat (12) @(posedge CLK);
    endtask

    // rows
    initial begin
        string  path, line, text;
        integer file, value;
        integer row [0:COLUMNS-1];
        bit     header_seen, garbled, never, good;

        path = `LOGIC_CASES;
        void'($value$plusargs("cases=%s", path));

        RST_N = 1'b0;
        #40 RST_N = 1'b1;
        repeat (3) @(posedge CLK);

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot read %s", path));
        header_seen = 1'b0;
        while (file != 0 && $fgets(line, file) > 0) begin
            line_number = line_number + 1;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#") continue;

            if (!header_seen) begin
                if (line != HEADER) begin
                    fail($sformatf("the first line of %s must be %s", path, HEADER));
                    break;
                end
                header_seen = 1'b1;
                continue;
            end

            split(line);
            garbled = field_count != COLUMNS;
            never = 1'b0;
            for (int column = 0; column < COLUMNS && !garbled; column++) begin
                text = fields[column];
                if (column == 2 && text == "none") begin
                    row[column] = NEVER;
                    never = 1'b1;
                end else begin
                    read_integer(text, good, value);
                    row[column] = value;
                    garbled = !good;
                end
            end
            if (!garbled)
                garbled = row[0] < 0 || row[0] > 255 || row[1] < -64 || row[1] > 63 || (row[2] < 0 && !never)
                          || row[6] < 0 || row[6] > 1;
            if (garbled) begin
                fail($sformatf("not a case: %s", line));
                continue;
            end

            // N2 has no port, so the n2 column is held only through CODE and ERR
            convert(row[0], row[1], row[2], row[3], row[5], row[6]);
        end
        if (file != 0) $fclose(file);
        if (cases == 0) fail($sformatf("no cases read from %s", path));

        if (frontend.conflicts != 0) fail("REFP and REFN overlapped in the model");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "FAIL: %0d failures", failures);
        $display("PASS");
        $finish;
    end

endmodule
