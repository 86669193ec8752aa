// ---------------------------------------------------------------------------
// retime_model.sv: retime flop of a counting path
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

// Samples the counter output at each DCO edge, which the counter changes
// with nonblocking writes, so the edge sees the output of the edge before.
// latency is the divider latency of the path, from the DCO edge to fb.
module retime_model (
    input  logic clk,
    input  logic d,
    output logic q
);

    real latency = 249.0;

    always @(posedge clk)
        q <= #(latency) d;

    initial q = 0;

endmodule
