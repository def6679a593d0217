`timescale 1ns/1ps

// Behavioural integrator, sensor and comparator around cdc_ctrl. SOUT is in volts from VCM.
module cdc_frontend_model #(
    parameter real KX          = 0.0,
    parameter real C0_PF       = 4.0,
    parameter real CP_PF       = 0.2,
    parameter real CG_PF       = 0.0,
    parameter real R_MOHM      = 2.5,
    parameter real R_DELAY_NS  = 40.0,
    parameter real VREF_V      = 0.25,
    parameter real RESET_V     = 0.002,
    parameter real OFFSET_V    = 0.0,
    parameter real STEP_NS     = 0.05,
    parameter bit  UNSETTLED_X = 1'b1
) (
    input  logic CLK,
    input  logic REFP,
    input  logic REFN,
    input  logic FINE,
    input  logic S2ON,
    input  logic S3ON,
    input  logic S4SVG,
    input  logic DBLEN,
    output logic CMP
);

    real kx = KX;
    real cg_pf = CG_PF;
    real c1, c2, cg;
    real sout = RESET_V;
    real current = 0.0;
    real delayed = 0.0;
    real s1_volts;
    logic pulse = 1'b0;
    integer conflicts = 0;

    // sensor state, which a testbench can also change between conversions
    task sensor(input real new_kx, input real new_cg_pf);
        kx = new_kx;
        cg_pf = new_cg_pf;
        c1 = (C0_PF * (1.0 + kx) + CP_PF) * 1e-12;
        c2 = (C0_PF * (1.0 - kx) + CP_PF) * 1e-12;
        cg = cg_pf * 1e-12;
    endtask

    initial begin
        void'($value$plusargs("kx=%f", kx));
        void'($value$plusargs("cg_pf=%f", cg_pf));
        sensor(kx, cg_pf);
        CMP = 1'b0;
    end

    // integrator
    // R's distributed delay is a first-order lag on its current, which keeps the charge of every pulse.
    always #(STEP_NS) begin
        if (REFP === 1'b1 && REFN === 1'b1)
            conflicts = conflicts + 1;
        s1_volts = REFP === 1'b1 ? VREF_V : (REFN === 1'b1 || (FINE === 1'b1 && pulse)) ? -VREF_V : 0.0;
        current = s1_volts / (R_MOHM * 1e6);
        delayed = delayed + (current - delayed) * STEP_NS / R_DELAY_NS;
        if (S3ON === 1'b1)
            sout = RESET_V;
        else if (S2ON !== 1'b1 && S4SVG === 1'b1)
            sout = sout - delayed * STEP_NS * 1e-9 * (c1 + c2 + cg) / (c1 * c2);
        else
            sout = sout - delayed * STEP_NS * 1e-9 / c1;
    end

    // comparator and its 64 MHz pulse
    // The enable is read 1 ns after the edge, as the clock doubler sees it once the logic has settled.
    logic decision;

    always @(CLK) begin
        #1.0;
        if (DBLEN === 1'b1) begin
            #0.5;
            pulse = 1'b1;
            decision = sout > OFFSET_V;
            if (UNSETTLED_X) CMP = 1'bx;
            #2.5;
            CMP = decision;
            #0.5;
            pulse = 1'b0;
        end
    end

endmodule
