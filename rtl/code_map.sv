// ---------------------------------------------------------------------------
// code_map.sv: next DCO code with carries through X
// ---------------------------------------------------------------------------
// The code is (coarse, fine.fraction). A fine code above 511 carries into
// the next band at fine - 512 + X, and one below X - H borrows from the
// band under it at fine + 512 - X. The hysteresis H keeps the loop from
// chattering across a boundary when its lock point sits next to X. Carries
// move the integer part only, at most one band a cycle.
//
// X is that of the boundary crossed. The two boundaries of the calibrated
// band take their own codes (x_above, x_below), every other one the code
// x_code, which carries the larger guard.
//
// With cross_enable low the coarse code holds and fine.fraction saturates
// at 0.00 and 511.FF. X = 511 does not forbid crossings by itself: a carry
// then lands one band up at nearly the same fine code, a full coarse step
// faster than the map assumes, and every fine code below 511 - H borrows.

module code_map #(
    parameter int COARSE_MAX = 30
) (
    input  logic [4:0]         coarse,
    input  logic [8:0]         fine,
    input  logic [7:0]         fraction,
    input  logic signed [19:0] correction,
    input  logic [8:0]         x_code,
    input  logic [8:0]         x_above,
    input  logic [8:0]         x_below,
    input  logic [4:0]         cal_band,
    input  logic [8:0]         hysteresis,
    input  logic               cross_enable,
    output logic [4:0]         coarse_next,
    output logic [8:0]         fine_next,
    output logic [7:0]         fraction_next
);

    localparam logic signed [21:0] FINE_TOP = 22'sd511;

    logic signed [21:0] sum;
    logic signed [21:0] whole;
    logic signed [21:0] landed;
    logic signed [21:0] threshold;
    logic [8:0]         x_up;
    logic [8:0]         x_down;

    function automatic logic [8:0] boundary_x(input logic [4:0] lower);
        if (lower == cal_band)
            return x_above;
        else if (lower + 5'd1 == cal_band)
            return x_below;
        else
            return x_code;
    endfunction

    always_comb begin
        sum           = $signed({5'd0, fine, fraction}) + 22'(correction);
        whole         = sum >>> 8;
        x_up          = boundary_x(coarse);
        x_down        = boundary_x(coarse - 5'd1);
        threshold     = $signed({13'd0, x_down}) - $signed({13'd0, hysteresis});
        if (threshold < 0) threshold = '0;
        coarse_next   = coarse;
        fraction_next = 8'(sum);
        landed        = whole;

        // carry
        if (cross_enable && whole > FINE_TOP && coarse < 5'(COARSE_MAX)) begin
            coarse_next = coarse + 5'd1;
            landed      = whole - 22'sd512 + $signed({13'd0, x_up});

        // borrow
        end else if (cross_enable && (whole < threshold || whole < 0) && coarse > 5'd0) begin
            coarse_next = coarse - 5'd1;
            landed      = whole + 22'sd512 - $signed({13'd0, x_down});
        end

        // ends of the code range, and one band a cycle
        if (landed > FINE_TOP) begin
            landed        = FINE_TOP;
            fraction_next = 8'hFF;
        end else if (landed < 0) begin
            landed        = '0;
            fraction_next = '0;
        end
        fine_next = 9'(landed);
    end

endmodule
