// ---------------------------------------------------------------------------
// divider_model.sv: programmable counter of a counting path
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

// The counter takes n at the release of reset and at every terminal count.
// Its output rises at terminal count and falls at count n / 2.
module divider_model (
    input  logic       clk,
    input  logic [4:0] n,
    input  logic       rst,
    output logic       count_out
);

    int n_min      = 4;
    int n_max      = 16;
    int count      = 0;
    int n_used     = 16;
    int bad_ratios = 0;

    function automatic int take_n();
        if ($isunknown(n) || n < n_min || n > n_max) begin
            bad_ratios++;
            return n_max;
        end
        return n;
    endfunction

    always @(posedge clk or posedge rst)
        if (rst) begin
            count     = 0;
            count_out <= 1'b0;
        end else begin
            count++;
            if (count == n_used) begin
                count     = 0;
                n_used    = take_n();
                count_out <= 1'b1;
            end else if (count == n_used / 2) begin
                count_out <= 1'b0;
            end
        end

    always @(negedge rst)
        n_used = take_n();

    initial count_out = 0;

endmodule
