`timescale 1ns/1ps

module cdc_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic [6:0] TRIM_OFFSET,
    input  logic [7:0] TRIM_GAIN,
    input  logic       CMP,
    output logic [8:0] CODE,
    output logic       DONE,
    output logic       ERR,
    output logic       REFP,
    output logic       REFN,
    output logic       FINE,
    output logic       S2ON,
    output logic       S3ON,
    output logic       S4SVG,
    output logic       DBLEN
);

    // phase lengths in clocks
    localparam logic [9:0] WAKE_CLOCKS    = 10'd2;
    localparam logic [9:0] AUTOZERO_LIMIT = 10'd128;
    // 24 counts of VREFP outweigh the overshoot of an upward coarse phase (sampling, latency, R's
    // delay, OTA settling); 12 counts left the output above the threshold on transistors
    localparam logic [9:0] BACKOFF_CLOCKS = 10'd12;
    // R's delayed current (about 40 ns) lands in C1 before the fine steps start
    localparam logic [9:0] HOLD_CLOCKS    = 10'd8;
    localparam logic [9:0] SETTLE_CLOCKS  = 10'd8;
    // C1 is shorted for at least this long (plus the idle clock) before the next conversion,
    // six time constants of S3 and the largest C1 at ss_cold
    localparam logic [9:0] RECOVER_CLOCKS = 10'd8;
    localparam logic [9:0] T2_LIMIT       = 10'd512;

    localparam logic [9:0] N2_MAX = 10'd1023;
    localparam logic [9:0] N2_MIN = 10'd16;

    typedef enum logic [3:0] {
        IDLE,
        WAKE,
        AZ_COARSE,
        AZ_BACKOFF,
        AZ_HOLD,
        AZ_FINE,
        T1,
        SETTLE,
        OPEN_S2,
        STEER,
        T2,
        REPORT,
        RECOVER
    } phase_t;

    phase_t     state, next_state;
    logic [9:0] count;
    logic       coarse_down, next_down;

    // reset release
    // RST_N clears every flop at once but is released through two flops, so that no other flop sees
    // its release near a clock edge. START is ignored for the two clocks after RST_N rises.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // comparator samples
    // The comparator evaluates after every CLK edge and holds its result until just after the next
    // edge, so each result is taken on the edge that follows its evaluation. Evaluations are numbered
    // in half clocks from the rising edge on which a phase began, which is evaluation 0. At a rising
    // edge with phase count c, cmp_at_rise holds evaluation 2c-1 and cmp_at_fall evaluation 2c.
    logic cmp_at_rise, cmp_at_fall;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) cmp_at_rise <= 1'b0;
        else        cmp_at_rise <= CMP;

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) cmp_at_fall <= 1'b0;
        else        cmp_at_fall <= CMP;

    logic        odd_high, even_high, crossing, in_range;
    logic [10:0] crossing_half;
    logic [9:0]  crossing_n2;

    assign odd_high      = cmp_at_rise && count != 10'd0;
    assign even_high     = cmp_at_fall;
    assign crossing      = odd_high || even_high;
    assign crossing_half = {count, 1'b0} - {10'd0, odd_high};
    assign in_range      = crossing_half < {1'b0, N2_MAX};
    assign crossing_n2   = in_range ? crossing_half[9:0] : N2_MAX;

    // trim decoding
    logic [8:0]         t1_clocks;
    logic signed [10:0] preset;

    assign t1_clocks = 9'd224 + {2'b00, TRIM_GAIN[7:1]};
    assign preset    = 11'sd256 + {{4{TRIM_OFFSET[6]}}, TRIM_OFFSET};

    // phase sequence
    // N2 is the number of the first T2 evaluation that reads high, so it counts the half clocks from
    // the rising edge on which REFN rises to the edge on which that evaluation starts. Every abort
    // (time-outs, and a back-off that leaves the output above the threshold) reports N2 = 1023, which
    // gives CODE = -256 and ERR.
    logic       phase_end, abort;
    logic [9:0] n2_found;

    always_comb begin
        next_state = state;
        next_down  = coarse_down;
        phase_end  = 1'b0;
        abort      = 1'b0;
        n2_found   = N2_MAX;

        case (state)
            IDLE:
                phase_end = START;
            WAKE:
                if (count == WAKE_CLOCKS - 10'd1) begin
                    phase_end = 1'b1;
                    next_down = cmp_at_fall;
                end
            AZ_COARSE: begin
                if (coarse_down) phase_end = (cmp_at_rise == 1'b0 && count != 10'd0) || cmp_at_fall == 1'b0;
                else             phase_end = crossing;
                abort = !phase_end && count == AUTOZERO_LIMIT - 10'd1;
            end
            AZ_BACKOFF:
                phase_end = count == BACKOFF_CLOCKS - 10'd1;
            AZ_HOLD:
                if (count == HOLD_CLOCKS - 10'd1) begin
                    phase_end = 1'b1;
                    abort     = cmp_at_rise || cmp_at_fall;
                end
            AZ_FINE: begin
                phase_end = crossing;
                abort     = !phase_end && count == AUTOZERO_LIMIT - 10'd1;
            end
            T1:
                phase_end = count == {1'b0, t1_clocks} - 10'd1;
            SETTLE:
                phase_end = count == SETTLE_CLOCKS - 10'd1;
            OPEN_S2, STEER, REPORT:
                phase_end = 1'b1;
            T2: begin
                phase_end = crossing || count == T2_LIMIT;
                if (crossing) n2_found = crossing_n2;
            end
            RECOVER:
                phase_end = count == RECOVER_CLOCKS - 10'd1;
            default:
                abort = 1'b1;
        endcase

        if (abort)
            next_state = REPORT;
        else if (phase_end)
            case (state)
                IDLE:       next_state = WAKE;
                WAKE:       next_state = AZ_COARSE;
                AZ_COARSE:  next_state = AZ_BACKOFF;
                AZ_BACKOFF: next_state = AZ_HOLD;
                AZ_HOLD:    next_state = AZ_FINE;
                AZ_FINE:    next_state = T1;
                T1:         next_state = SETTLE;
                SETTLE:     next_state = OPEN_S2;
                OPEN_S2:    next_state = STEER;
                STEER:      next_state = T2;
                T2:         next_state = REPORT;
                REPORT:     next_state = RECOVER;
                default:    next_state = IDLE;
            endcase
    end

    // clock gates
    // The result, code and switch-control registers change on a few edges of a conversion, so each
    // group is clocked only on those edges. Their clock pins drew about a quarter of the logic's power.
    logic capture_clock, report_clock, phase_clock;

    cdc_clock_gate capture_gate (.CLK, .ENABLE(next_state == REPORT && state != REPORT), .GCLK(capture_clock));
    cdc_clock_gate report_gate (.CLK, .ENABLE(state == REPORT), .GCLK(report_clock));
    cdc_clock_gate phase_gate (.CLK, .ENABLE(next_state != state), .GCLK(phase_clock));

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= next_state;
            count <= next_state == state && state != IDLE ? count + 10'd1 : '0;
        end

    // next_down differs from coarse_down only as WAKE ends
    always_ff @(posedge phase_clock or negedge reset_n)
        if (!reset_n) coarse_down <= 1'b0;
        else          coarse_down <= next_down;

    // result
    logic [9:0] n2;
    logic       failed;

    always_ff @(posedge capture_clock or negedge reset_n)
        if (!reset_n) begin
            n2     <= '0;
            failed <= 1'b0;
        end else begin
            n2     <= abort ? N2_MAX : n2_found;
            failed <= abort || n2_found == N2_MAX;
        end

    logic signed [10:0] difference;
    logic               saturated;
    logic [8:0]         limited;

    assign difference = preset - $signed({1'b0, n2});
    assign saturated  = difference > 11'sd255 || difference < -11'sd256;
    assign limited    = difference > 11'sd255 ? 9'h0ff : difference < -11'sd256 ? 9'h100 : difference[8:0];

    always_ff @(posedge report_clock or negedge reset_n)
        if (!reset_n) begin
            CODE <= '0;
            ERR  <= 1'b0;
        end else begin
            CODE <= limited;
            ERR  <= failed || saturated || n2 < N2_MIN;
        end

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) DONE <= 1'b0;
        else          DONE <= state == REPORT;

    // switch controls
    logic       refp_q, refn_q, fine_q;
    logic [6:0] drive;

    always_comb
        case (next_state)
            // REFP, REFN, FINE, S2ON, S3ON, S4SVG, DBLEN
            IDLE, REPORT, RECOVER: drive = 7'b0_0_0_1_1_0_0;
            WAKE, AZ_HOLD:         drive = 7'b0_0_0_1_0_0_1;
            AZ_COARSE:             drive = {next_down, !next_down, 5'b0_1_0_0_1};
            AZ_BACKOFF:            drive = 7'b1_0_0_1_0_0_1;
            AZ_FINE:               drive = 7'b0_0_1_1_0_0_1;
            T1:                    drive = 7'b1_0_0_1_0_0_0;
            SETTLE:                drive = 7'b0_0_0_1_0_0_0;
            OPEN_S2:               drive = 7'b0_0_0_0_0_0_1;
            STEER:                 drive = 7'b0_0_0_0_0_1_1;
            T2:                    drive = 7'b0_1_0_0_0_1_1;
            default:               drive = 7'b0_0_0_1_1_0_0;
        endcase

    // drive follows next_state and next_down, which change only as the phase does
    always_ff @(posedge phase_clock or negedge reset_n)
        if (!reset_n)
            {refp_q, refn_q, fine_q, S2ON, S3ON, S4SVG, DBLEN} <= 7'b0_0_0_1_1_0_0;
        else
            {refp_q, refn_q, fine_q, S2ON, S3ON, S4SVG, DBLEN} <= drive;

    // falling-edge ends of T1 and the fine autozero
    // An odd T1 ends half a clock after its last rising edge, so t1_tail holds REFP through that half.
    // fine_cut drops FINE on the falling edge after a falling-edge evaluation reads high, so that FINE
    // always ends exactly two half clocks after the evaluation that ends the fine autozero.
    logic t1_tail, fine_cut;

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            t1_tail  <= 1'b0;
            fine_cut <= 1'b0;
        end else begin
            t1_tail  <= state == T1 && TRIM_GAIN[0] && count == {1'b0, t1_clocks} - 10'd1;
            fine_cut <= state == AZ_FINE && odd_high;
        end

    // Each pair below changes on opposite clock edges, never together, so the gates cannot glitch.
    assign REFP = refp_q || t1_tail;
    assign REFN = refn_q;
    assign FINE = fine_q && !fine_cut;

endmodule


// Integrated clock gate: the kit's latch and AND cell in the layout, the same behaviour in simulation.
module cdc_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK, .GATE(ENABLE), .GCLK);
`else
    logic enabled;

    always_latch
        if (!CLK) enabled = ENABLE;

    assign GCLK = CLK && enabled;
`endif

endmodule
