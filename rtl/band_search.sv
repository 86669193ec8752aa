// ---------------------------------------------------------------------------
// band_search.sv: coarse and fine code search by fb count
// ---------------------------------------------------------------------------
// The coarse search finds how many bands are slow at F = 511, counting fb
// at the requested N, and takes the first band that is not. The search on
// F[8:5] then counts at N = 4, where the count is N / 4 times finer. Both
// are successive approximations on a count of slow points, so that a target
// below every point and one above every point give different results.
// A band that is slow by less than one count can pass as fast, so the
// coarse result can be one band low. When every fine point is still slow,
// the band above is searched once.

module band_search #(
    parameter int WINDOW = 32,
    parameter int SETTLE = 3
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic [4:0] ratio,
    input  logic [9:0] count,
    output logic       busy,
    output logic       done,
    output logic [4:0] coarse,
    output logic [8:0] fine,
    output logic [4:0] div_n
);

    typedef enum logic [1:0] {IDLE, SETTLING, MEASURING} state_t;

    state_t     state;
    logic       fine_phase;
    logic       retried;
    logic [4:0] slow_points;
    logic [4:0] bit_mask;
    logic [5:0] timer;
    logic [9:0] start_count;
    logic [9:0] measured;
    logic [9:0] target;
    logic       slow;
    logic [4:0] trial;
    logic [4:0] kept;
    logic [4:0] next_trial;
    logic [4:0] band;

    always_comb begin
        measured   = count - start_count;
        target     = fine_phase ? 10'((WINDOW / 4) * ratio) : 10'(WINDOW);
        slow       = measured < target;
        trial      = slow_points | bit_mask;
        kept       = slow ? trial : slow_points;
        next_trial = kept | (bit_mask >> 1);
        band       = (kept > 5'd30) ? 5'd30 : kept;
    end

    // ======================================================================= sequence
    always_ff @(posedge clk)
        if (rst) begin
            state       <= IDLE;
            busy        <= 1'b0;
            done        <= 1'b0;
            fine_phase  <= 1'b0;
            retried     <= 1'b0;
            slow_points <= '0;
            bit_mask    <= '0;
            timer       <= '0;
            start_count <= '0;
            coarse      <= '0;
            fine        <= '0;
            div_n       <= 5'd16;
        end else begin
            done <= 1'b0;
            case (state)

                IDLE:
                    if (start) begin
                        state       <= SETTLING;
                        busy        <= 1'b1;
                        fine_phase  <= 1'b0;
                        retried     <= 1'b0;
                        slow_points <= '0;
                        bit_mask    <= 5'b10000;
                        timer       <= 6'(SETTLE - 1);
                        coarse      <= 5'd15;
                        fine        <= 9'd511;
                        div_n       <= ratio;
                    end

                SETTLING:
                    if (timer == 0) begin
                        state       <= MEASURING;
                        start_count <= count;
                        timer       <= 6'(WINDOW - 1);
                    end else begin
                        timer <= timer - 6'd1;
                    end

                MEASURING:
                    if (timer != 0) begin
                        timer <= timer - 6'd1;

                    // coarse: a point counts as slow when band trial - 1 at
                    // F = 511 gives fewer fb edges than the window
                    end else if (!fine_phase) begin
                        state <= SETTLING;
                        timer <= 6'(SETTLE - 1);
                        if (bit_mask != 5'b00001) begin
                            slow_points <= kept;
                            bit_mask    <= bit_mask >> 1;
                            coarse      <= next_trial - 5'd1;
                        end else begin
                            fine_phase  <= 1'b1;
                            slow_points <= '0;
                            bit_mask    <= 5'b10000;
                            coarse      <= band;
                            fine        <= 9'd496;
                            div_n       <= 5'd4;
                        end

                    // fine: point u is F = 32 u + 16, and the top point is
                    // tried first, so that the remaining search fits 4 bits
                    end else if (bit_mask != 5'b00001 && !kept[4]) begin
                        state       <= SETTLING;
                        timer       <= 6'(SETTLE - 1);
                        slow_points <= kept;
                        bit_mask    <= bit_mask >> 1;
                        fine        <= {4'(next_trial - 5'd1), 5'd16};

                    // every point slow: the band above, once
                    end else if (kept == 5'd16 && coarse < 5'd30 && !retried) begin
                        state       <= SETTLING;
                        timer       <= 6'(SETTLE - 1);
                        retried     <= 1'b1;
                        coarse      <= coarse + 5'd1;
                        slow_points <= '0;
                        bit_mask    <= 5'b10000;
                        fine        <= 9'd496;
                    end else begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        fine  <= kept[4] ? 9'd511 : {kept[3:0], 5'd0};
                        div_n <= ratio;
                    end

                default:
                    state <= IDLE;

            endcase
        end

endmodule
