// ---------------------------------------------------------------------------
// lock_detect.sv: lock and loss of lock from the TDC error
// ---------------------------------------------------------------------------

module lock_detect #(
    parameter int LOCK_CYCLES  = 32,
    parameter int LOCK_WINDOW  = 2,
    parameter int LOSS_CYCLES  = 8,
    parameter int BLANK_CYCLES = 32
) (
    input  logic              clk,
    input  logic              rst,
    input  logic              enable,
    input  logic              blank,
    input  logic signed [5:0] error,
    output logic              locked,
    output logic              lost,
    output logic              blanking
);

    logic [5:0] in_window_count;
    logic [3:0] saturated_count;
    logic [5:0] blank_count;
    logic       in_window;
    logic       saturated;

    always_comb begin
        in_window = (error <= 6'(LOCK_WINDOW)) && (error >= -6'(LOCK_WINDOW));
        saturated = (error == 6'sd16) || (error == -6'sd16);
        blanking  = blank_count != 0;
    end

    // ======================================================================= blanking
    always_ff @(posedge clk)
        if (rst)                blank_count <= '0;
        else if (blank)         blank_count <= 6'(BLANK_CYCLES);
        else if (blank_count != 0) blank_count <= blank_count - 6'd1;

    // ======================================================================= lock and loss
    always_ff @(posedge clk)
        if (rst || !enable) begin
            in_window_count <= '0;
            saturated_count <= '0;
            locked          <= 1'b0;
            lost            <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!in_window)
                in_window_count <= '0;
            else if (!locked && in_window_count == 6'(LOCK_CYCLES - 1)) begin
                in_window_count <= '0;
                locked          <= 1'b1;
            end else if (!locked)
                in_window_count <= in_window_count + 6'd1;

            if (blank || blanking || !saturated)
                saturated_count <= '0;
            else if (saturated_count == 4'(LOSS_CYCLES - 1)) begin
                saturated_count <= '0;
                in_window_count <= '0;
                locked          <= 1'b0;
                lost            <= 1'b1;
            end else
                saturated_count <= saturated_count + 4'd1;
        end

endmodule
