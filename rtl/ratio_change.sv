// ---------------------------------------------------------------------------
// ratio_change.sv: ratio table, 1/N interpolation and N launch
// ---------------------------------------------------------------------------

module ratio_change (
    input  logic       clk,
    input  logic       rst,
    input  logic       clear,
    input  logic       store,
    input  logic [4:0] store_ratio,
    input  logic [4:0] store_coarse,
    input  logic [8:0] store_fine,
    input  logic       interpolate,
    input  logic [8:0] x_code,
    input  logic [4:0] lookup_ratio,
    input  logic [4:0] div_n_request,
    output logic       busy,
    output logic       table_valid,
    output logic [4:0] table_coarse,
    output logic [8:0] table_fine,
    output logic [4:0] div_n
);

    logic [4:0] coarse_table [0:8];
    logic [8:0] fine_table   [0:8];
    logic [8:0] stored;
    logic [8:0] filled;
    logic [3:0] lookup_index;

    always_comb begin
        lookup_index = 4'(lookup_ratio - 5'd8);
        table_valid  = (lookup_ratio >= 5'd8) && (lookup_ratio <= 5'd16)
                       && (stored[lookup_index] || filled[lookup_index]);
        table_coarse = coarse_table[lookup_index];
        table_fine   = fine_table[lookup_index];
    end

    // ======================================================================= interpolation
    // A ratio not yet visited takes the code value c = K (512 - X) + F
    // interpolated between the codes of N = 8 and N = 16, weight
    // (2N - 16) / N in units of 1/256, since the period is close to linear
    // in c and equal to 20 ns / N. c is then divided back into (K, F) with
    // F at or above X, one quotient bit a cycle.
    typedef enum logic [1:0] {IDLE, VALUE, DIVIDE, WRITE} state_t;

    state_t             state;
    logic [3:0]         index;
    logic [2:0]         quotient_bit;
    logic [4:0]         quotient;
    logic [13:0]        remainder;
    logic [9:0]         span;
    logic [13:0]        value_low;
    logic [13:0]        value_high;
    logic signed [23:0] scaled;
    logic [13:0]        value;
    logic [7:0]         weight;
    logic [13:0]        divisor;

    always_comb begin
        span       = 10'd512 - {1'b0, x_code};
        value_low  = 14'(coarse_table[0]) * 14'(span) + 14'(fine_table[0]);
        value_high = 14'(coarse_table[8]) * 14'(span) + 14'(fine_table[8]);
        case (index)
            4'd1:    weight = 8'd57;
            4'd2:    weight = 8'd102;
            4'd3:    weight = 8'd140;
            4'd4:    weight = 8'd171;
            4'd5:    weight = 8'd197;
            4'd6:    weight = 8'd219;
            default: weight = 8'd239;
        endcase
        scaled  = ($signed({10'd0, value_high}) - $signed({10'd0, value_low})) * $signed({16'd0, weight})
                  + 24'sd128;
        value   = value_low + 14'(scaled >>> 8);
        divisor = 14'(span) << quotient_bit;
    end

    // ======================================================================= table
    always_ff @(posedge clk)
        if (rst) begin
            for (int i = 0; i < 9; i++) begin
                coarse_table[i] <= '0;
                fine_table[i]   <= '0;
            end
            stored       <= '0;
            filled       <= '0;
            state        <= IDLE;
            busy         <= 1'b0;
            index        <= '0;
            quotient_bit <= '0;
            quotient     <= '0;
            remainder    <= '0;
        end else if (clear) begin
            stored <= '0;
            filled <= '0;
            state  <= IDLE;
            busy   <= 1'b0;
        end else begin
            if (store && store_ratio >= 5'd8 && store_ratio <= 5'd16) begin
                coarse_table[4'(store_ratio - 5'd8)] <= store_coarse;
                fine_table[4'(store_ratio - 5'd8)]   <= store_fine;
                stored[4'(store_ratio - 5'd8)]       <= 1'b1;
            end

            case (state)

                IDLE:
                    if (interpolate && stored[0] && stored[8]) begin
                        state <= VALUE;
                        busy  <= 1'b1;
                        index <= 4'd1;
                    end

                VALUE:
                    if (index == 4'd8) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                    end else if (stored[index]) begin
                        index <= index + 4'd1;
                    end else if (value < 14'(x_code)) begin
                        quotient     <= '0;
                        remainder    <= value;
                        state        <= WRITE;
                    end else begin
                        quotient     <= '0;
                        remainder    <= value - 14'(x_code);
                        quotient_bit <= 3'd4;
                        state        <= DIVIDE;
                    end

                DIVIDE: begin
                    if (remainder >= divisor) begin
                        remainder              <= remainder - divisor;
                        quotient[quotient_bit] <= 1'b1;
                    end
                    if (quotient_bit == 0)
                        state <= WRITE;
                    else
                        quotient_bit <= quotient_bit - 3'd1;
                end

                WRITE: begin
                    state                <= VALUE;
                    index                <= index + 4'd1;
                    filled[index]        <= 1'b1;
                    coarse_table[index]  <= (quotient > 5'd30) ? 5'd30 : quotient;
                    fine_table[index]    <= (quotient > 5'd30) ? 9'd511
                                          : (value < 14'(x_code)) ? 9'(remainder)
                                          : 9'(remainder) + x_code;
                end

                default:
                    state <= IDLE;

            endcase
        end

    // ======================================================================= N launch
    // The counter takes a new N at its next terminal count. Launching N on
    // the falling edge before the REF edge that loads the new code starts
    // both in the same reference cycle.
    always_ff @(negedge clk)
        if (rst) div_n <= 5'd16;
        else     div_n <= div_n_request;

endmodule
