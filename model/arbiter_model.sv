// ---------------------------------------------------------------------------
// arbiter_model.sv: two cross-sampling flops of the calibration arbiter
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

// comp_leads is set when comp_clk rose before base_clk by more than the
// offset; a clear holds both flops low.
module arbiter_model (
    input  logic base_clk,
    input  logic comp_clk,
    input  logic clear,
    output logic comp_leads
);

    real  offset    = 0.0;
    real  comp_rise = -1.0e12;
    logic base_leads;

    always @(posedge comp_clk) comp_rise = $realtime;

    always @(posedge base_clk or posedge clear)
        if (clear) comp_leads <= 1'b0;
        else       comp_leads <= comp_clk && ($realtime - comp_rise > offset);

    always @(posedge comp_clk or posedge clear)
        if (clear) base_leads <= 1'b0;
        else       base_leads <= base_clk;

    initial begin
        comp_leads = 0;
        base_leads = 0;
    end

endmodule
