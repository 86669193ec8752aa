// ---------------------------------------------------------------------------
// loop_filter.sv: proportional-integral filter in incremental form
// ---------------------------------------------------------------------------
// The filter returns the change of the code for this reference cycle,
// (alpha + beta) * e[n] - alpha[n-1] * e[n-1], with 8 fractional bits.
// Applied to one code register this is the sum of a proportional path
// alpha * e and an integral path beta * e, and the carries of code_map act
// on one state only. The alpha of the last cycle is kept, so that a gear
// change takes out exactly the proportional part it added and moves no
// integral. In gear, alpha runs 2 and beta 4 times higher, which keeps the
// damping and doubles the natural frequency.

module loop_filter (
    input  logic               clk,
    input  logic               rst,
    input  logic               gear,
    input  logic signed [5:0]  error,
    input  logic [11:0]        alpha,
    input  logic [11:0]        beta,
    output logic signed [19:0] correction
);

    localparam logic signed [23:0] LARGEST = 24'sd524287;

    logic signed [5:0]  error_last;
    logic [13:0]        alpha_now;
    logic [13:0]        alpha_last;
    logic [13:0]        beta_now;
    logic signed [23:0] present;
    logic signed [23:0] past;
    logic signed [23:0] change;

    always_comb begin
        alpha_now = gear ? {1'b0, alpha, 1'b0} : {2'd0, alpha};
        beta_now  = gear ? {beta, 2'd0}        : {2'd0, beta};
        present   = $signed({9'd0, alpha_now} + {9'd0, beta_now}) * 24'(error);
        past      = $signed({10'd0, alpha_last}) * 24'(error_last);
        change    = present - past;
        if (change > LARGEST)
            correction = 20'(LARGEST);
        else if (change < -LARGEST)
            correction = 20'(-LARGEST);
        else
            correction = 20'(change);
    end

    always_ff @(posedge clk)
        if (rst) begin
            error_last <= '0;
            alpha_last <= '0;
        end else begin
            error_last <= error;
            alpha_last <= alpha_now;
        end

endmodule
