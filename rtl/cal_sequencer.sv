// ---------------------------------------------------------------------------
// cal_sequencer.sv: compensation code X by main against replica race
// ---------------------------------------------------------------------------

module cal_sequencer #(
    parameter int TIMEOUT = 8
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic [4:0] band,
    input  logic [8:0] x_start,
    input  logic [5:0] guard,
    input  logic [5:0] near_guard,
    input  logic       main_fb,
    input  logic       replica_fb,
    input  logic       comp_leads,
    input  logic       restore,
    input  logic [8:0] restore_x_code,
    input  logic [8:0] restore_x_above,
    input  logic [8:0] restore_x_below,
    input  logic [4:0] restore_band,
    output logic       busy,
    output logic       done,
    output logic       cal_fail,
    output logic [8:0] x_code,
    output logic [8:0] x_above,
    output logic [8:0] x_below,
    output logic [4:0] cal_band,
    output logic       cross_enable,
    output logic [4:0] main_coarse,
    output logic [8:0] main_fine,
    output logic [4:0] replica_coarse,
    output logic [8:0] replica_fine,
    output logic       main_enable,
    output logic       replica_enable,
    output logic       counter_reset,
    output logic       arbiter_clear,
    output logic [4:0] div_n
);

    typedef enum logic [2:0] {IDLE, LOADING, ARMING, RUNNING, DECIDED} state_t;

    state_t            state;
    logic              running;
    logic              upper;
    logic              second_pass;
    logic              has_below;
    logic [4:0]        base;
    logic [8:0]        trial;
    logic signed [10:0] low;
    logic signed [10:0] high;
    logic [9:0]        step;
    logic [8:0]        first_result;
    logic [8:0]        largest;
    logic              found_any;
    logic [3:0]        timer;
    logic              leads;
    logic              moving_leads;

    // ======================================================================= fb domain
    // Each path raises its flag at its first retimed fb edge. Both rings
    // stop once both flags are up, before the faster path can give a second
    // edge, because the arbiter keeps the decision of the last pair of edges
    // and fb at N = 4 is high for only two DCO periods.
    logic main_arrived;
    logic replica_arrived;
    logic [1:0] main_sync;
    logic [1:0] replica_sync;

    always_ff @(posedge main_fb or posedge counter_reset)
        if (counter_reset) main_arrived <= 1'b0;
        else               main_arrived <= 1'b1;

    always_ff @(posedge replica_fb or posedge counter_reset)
        if (counter_reset) replica_arrived <= 1'b0;
        else               replica_arrived <= 1'b1;

    always_comb begin
        main_enable    = running && !(main_arrived && replica_arrived);
        replica_enable = main_enable;
    end

    always_ff @(posedge clk)
        if (rst) begin
            main_sync    <= '0;
            replica_sync <= '0;
        end else begin
            main_sync    <= {main_sync[0], main_arrived};
            replica_sync <= {replica_sync[0], replica_arrived};
        end

    // ======================================================================= search
    // low is the highest code known not to lead (-1 for none), high the
    // lowest code known to lead (512 for none). The step doubles while the
    // decision holds, then the bracket is halved to one code.
    logic signed [10:0] low_next;
    logic signed [10:0] high_next;
    logic signed [10:0] trial_next;
    logic               pass_found;
    logic               pass_empty;
    logic [9:0]         pass_mean;
    logic [8:0]         boundary;
    logic [8:0]         best;
    logic [9:0]         guarded;
    logic [9:0]         near;
    logic [8:0]         later;

    always_comb begin
        moving_leads = second_pass ? !leads : leads;
        low_next     = moving_leads ? low : $signed({2'b00, trial});
        high_next    = moving_leads ? $signed({2'b00, trial}) : high;
        pass_found   = (high_next - low_next) == 11'sd1;
        pass_empty   = !moving_leads && trial == 9'd511;

        if (high_next == 11'sd512)
            trial_next = (low_next + $signed({1'b0, step}) > 11'sd511) ? 11'sd511
                                                                      : low_next + $signed({1'b0, step});
        else if (low_next == -11'sd1)
            trial_next = (high_next < $signed({1'b0, step})) ? 11'sd0
                                                            : high_next - $signed({1'b0, step});
        else
            trial_next = (low_next + high_next) >>> 1;

        pass_mean = ({1'b0, first_result} + {1'b0, 9'(high_next)} + 10'd1) >> 1;
        boundary  = 9'(pass_mean);
        best      = (found_any && largest > boundary) ? largest : boundary;
        guarded   = {1'b0, best} + {4'd0, guard};
        // A boundary's own code starts from the larger of its two passes:
        // where the rings' offset differs between the two bands, the mean
        // can fall far below the boundary, the larger pass much less.
        later     = (9'(high_next) > first_result) ? 9'(high_next) : first_result;
        near      = {1'b0, later} + {4'd0, near_guard};
    end

    // ======================================================================= sequence
    // One comparison: codes loaded, counters and arbiter released, both
    // rings started on one REF edge, decision read once both flags have
    // crossed into REF, then stop and reset.
    always_ff @(posedge clk)
        if (rst) begin
            state        <= IDLE;
            busy         <= 1'b0;
            done         <= 1'b0;
            cal_fail     <= 1'b0;
            x_code       <= 9'd511;
            x_above      <= 9'd511;
            x_below      <= 9'd511;
            cal_band     <= '0;
            cross_enable <= 1'b0;
            running      <= 1'b0;
            counter_reset <= 1'b1;
            arbiter_clear <= 1'b1;
            upper        <= 1'b0;
            second_pass  <= 1'b0;
            has_below    <= 1'b0;
            base         <= '0;
            trial        <= '0;
            low          <= -11'sd1;
            high         <= 11'sd512;
            step         <= 10'd1;
            first_result <= '0;
            largest      <= '0;
            found_any    <= 1'b0;
            timer        <= '0;
            leads        <= 1'b0;

        // results of an earlier calibration, restored for a warm start
        end else if (restore) begin
            done         <= 1'b0;
            cal_fail     <= 1'b0;
            x_code       <= restore_x_code;
            x_above      <= restore_x_above;
            x_below      <= restore_x_below;
            cal_band     <= restore_band;
            cross_enable <= 1'b1;

        end else begin
            done <= 1'b0;
            case (state)

                IDLE:
                    if (start) begin
                        state        <= LOADING;
                        busy         <= 1'b1;
                        cal_fail     <= 1'b0;
                        x_code       <= 9'd511;
                        x_above      <= 9'd511;
                        x_below      <= 9'd511;
                        cal_band     <= band;
                        cross_enable <= 1'b0;
                        found_any    <= 1'b0;
                        largest      <= '0;
                        second_pass  <= 1'b0;
                        trial        <= x_start;
                        low          <= -11'sd1;
                        high         <= 11'sd512;
                        step         <= 10'd1;
                        // boundary above the band first, where it exists
                        upper        <= (band < 5'd30);
                        base         <= (band < 5'd30) ? band : band - 5'd1;
                        has_below    <= (band > 5'd0) && (band < 5'd30);
                    end

                LOADING:
                    state <= ARMING;

                ARMING: begin
                    state         <= RUNNING;
                    counter_reset <= 1'b0;
                    arbiter_clear <= 1'b0;
                    timer         <= 4'(TIMEOUT - 1);
                end

                RUNNING: begin
                    running <= 1'b1;
                    leads   <= comp_leads;
                    if (running && main_sync[1] && replica_sync[1]) begin
                        state   <= DECIDED;
                        running <= 1'b0;
                    end else if (running && timer == 0) begin
                        // a path that never gives its edge: no X
                        state         <= IDLE;
                        busy          <= 1'b0;
                        done          <= 1'b1;
                        cal_fail      <= 1'b1;
                        x_above       <= 9'd511;
                        x_below       <= 9'd511;
                        running       <= 1'b0;
                        counter_reset <= 1'b1;
                        arbiter_clear <= 1'b1;
                    end else if (running) begin
                        timer <= timer - 4'd1;
                    end
                end

                DECIDED: begin
                    counter_reset <= 1'b1;
                    arbiter_clear <= 1'b1;
                    state         <= LOADING;
                    low           <= low_next;
                    high          <= high_next;
                    trial         <= 9'(trial_next);
                    if (high_next == 11'sd512 || low_next == -11'sd1)
                        step <= (step[9] ? step : step << 1);

                    if (pass_empty) begin
                        state    <= IDLE;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                        cal_fail <= 1'b1;
                        x_above  <= 9'd511;
                        x_below  <= 9'd511;

                    end else if (pass_found && !second_pass) begin
                        second_pass  <= 1'b1;
                        first_result <= 9'(high_next);
                        trial        <= x_start;
                        low          <= -11'sd1;
                        high         <= 11'sd512;
                        step         <= 10'd1;

                    end else if (pass_found) begin
                        second_pass <= 1'b0;
                        // The boundary into band 30 sits tens of codes above
                        // the others at ss_hot, so where it has its own code
                        // it is kept out of the code of every other boundary.
                        if (!(upper && has_below && base == 5'd29)) begin
                            found_any <= 1'b1;
                            largest   <= best;
                        end
                        if (upper) x_above <= (near > 10'd511) ? 9'd511 : 9'(near);
                        else       x_below <= (near > 10'd511) ? 9'd511 : 9'(near);
                        trial       <= x_start;
                        low         <= -11'sd1;
                        high        <= 11'sd512;
                        step        <= 10'd1;
                        if (upper && has_below) begin
                            upper <= 1'b0;
                            base  <= base - 5'd1;
                        end else begin
                            state        <= IDLE;
                            busy         <= 1'b0;
                            done         <= 1'b1;
                            cross_enable <= 1'b1;
                            x_code       <= (guarded > 10'd511) ? 9'd511 : 9'(guarded);
                        end
                    end
                end

                default:
                    state <= IDLE;

            endcase
        end

    // ======================================================================= codes
    // The path that holds sits at (base, 511), the moving path at (base + 1,
    // trial). The first pass moves the replica.
    always_comb begin
        div_n = 5'd4;
        if (!second_pass) begin
            main_coarse    = base;
            main_fine      = 9'd511;
            replica_coarse = base + 5'd1;
            replica_fine   = trial;
        end else begin
            main_coarse    = base + 5'd1;
            main_fine      = trial;
            replica_coarse = base;
            replica_fine   = 9'd511;
        end
    end

endmodule
