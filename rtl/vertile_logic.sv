// ---------------------------------------------------------------------------
// vertile_logic.sv: loop logic with acquisition, calibration and standby
// ---------------------------------------------------------------------------

module vertile_logic (
    input  logic        ref_clk,
    input  logic        rst,

    // register interface
    input  logic        reg_write,
    input  logic [5:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    // main path
    input  logic [31:0] tdc_q,
    input  logic        fb,
    output logic [29:0] pass,
    output logic [14:0] seg,
    output logic [4:0]  fine_code,
    output logic        dco_enable,
    output logic [4:0]  delay_select,
    output logic [4:0]  div_n,
    output logic        div_rst,
    output logic        tdc_hold,

    // replica path and arbiter
    input  logic        replica_fb,
    input  logic        comp_leads,
    output logic [29:0] replica_pass,
    output logic [14:0] replica_seg,
    output logic [4:0]  replica_fine_code,
    output logic        replica_enable,
    output logic        replica_div_rst,
    output logic        arbiter_clear,

    // status
    output logic        locked,
    output logic        cal_fail,
    output logic [3:0]  mode
);

    // ======================================================================= modes
    localparam logic [3:0] OFF         = 4'd0;
    localparam logic [3:0] WAKE        = 4'd1;
    localparam logic [3:0] SEARCH      = 4'd2;
    localparam logic [3:0] CALIBRATE   = 4'd3;
    localparam logic [3:0] INTERPOLATE = 4'd4;
    localparam logic [3:0] RESTART     = 4'd5;
    localparam logic [3:0] ACQUIRE     = 4'd6;
    localparam logic [3:0] TRACK       = 4'd7;
    localparam logic [3:0] STANDBY     = 4'd8;
    localparam logic [3:0] CHANGE      = 4'd9;

    localparam int ACQUIRE_CYCLES = 160;

    // ======================================================================= signals
    logic        run;
    logic        standby_request;
    logic        warm;
    logic [4:0]  ratio;
    logic [8:0]  x_start;
    logic [5:0]  guard;
    logic [5:0]  near_guard;
    logic [8:0]  hysteresis;
    logic [4:0]  enable_delay;
    logic [1:0]  first_trim;
    logic [11:0] alpha;
    logic [11:0] beta;
    logic [11:0] fll_gain;
    logic [8:0]  restore_x_code;
    logic [8:0]  restore_x_above;
    logic [8:0]  restore_x_below;
    logic [4:0]  restore_band;
    logic [4:0]  restore_coarse;
    logic [8:0]  restore_fine;

    logic [4:0]  current_n;
    logic [8:0]  pending;
    logic [8:0]  searched;
    logic        calibrated;
    logic        search_launched;
    logic [1:0]  restart_step;
    logic [7:0]  acquire_timer;
    logic [4:0]  hold_coarse;
    logic [8:0]  hold_fine;
    logic        locked_last;
    logic [3:0]  mode_last;
    logic        entering;
    logic        unlocked_loss;
    logic [4:0]  watch_timer;
    logic [9:0]  watch_start;
    logic [9:0]  watch_count;
    logic        frequency_lost;
    logic        watch_passed;
    logic        phase_locked;

    logic signed [5:0] error_now;
    logic signed [5:0] error;

    logic [9:0]  fb_count;
    logic        search_done;
    logic [4:0]  search_coarse;
    logic [8:0]  search_fine;
    logic [4:0]  search_n;
    logic [3:0]  search_index;
    logic [4:0]  search_ratio;

    logic        warm_start;
    logic        cal_start;
    logic        cal_done;
    logic [8:0]  x_code;
    logic [8:0]  x_above;
    logic [8:0]  x_below;
    logic [4:0]  cal_band;
    logic        cross_enable;
    logic [4:0]  cal_main_coarse;
    logic [8:0]  cal_main_fine;
    logic [4:0]  cal_replica_coarse;
    logic [8:0]  cal_replica_fine;
    logic        cal_main_enable;
    logic        cal_counter_reset;
    logic [4:0]  cal_n;

    logic        table_clear;
    logic        table_store;
    logic [4:0]  store_ratio;
    logic [4:0]  store_coarse;
    logic [8:0]  store_fine;
    logic        interpolate;
    logic        table_busy;
    logic        table_valid;
    logic [4:0]  table_coarse;
    logic [8:0]  table_fine;
    logic [4:0]  lookup_ratio;
    logic [4:0]  div_n_request;

    logic        park;
    logic        restart_start;
    logic        standby_enable;
    logic        standby_div_rst;
    logic        standby_tdc_hold;
    logic [4:0]  standby_delay;
    logic        arming;
    logic [4:0]  first_n;
    logic        started;

    logic        fll_load;
    logic [4:0]  fll_coarse_start;
    logic [8:0]  fll_fine_start;
    logic [4:0]  fll_coarse;
    logic [8:0]  fll_fine;
    logic        fll_settled;

    logic        blank;
    logic        lost;

    logic        loop_rst;
    logic [4:0]  loop_coarse_start;
    logic [8:0]  loop_fine_start;
    logic [4:0]  coarse;
    logic [8:0]  fine;

    // ======================================================================= TDC error
    // Decoded as loop_logic does, and taken on the same falling edge.
    tdc_decode decode (
        .q     (tdc_q),
        .error (error_now)
    );

    always_ff @(negedge ref_clk)
        if (rst) error <= '0;
        else     error <= error_now;

    // ======================================================================= registers
    registers register_block (
        .clk             (ref_clk),
        .rst             (rst),
        .write           (reg_write),
        .address         (reg_address),
        .write_data      (reg_write_data),
        .read_data       (reg_read_data),
        .run             (run),
        .standby         (standby_request),
        .warm            (warm),
        .ratio           (ratio),
        .ratio_written   (),
        .x_start         (x_start),
        .guard           (guard),
        .near_guard      (near_guard),
        .hysteresis      (hysteresis),
        .enable_delay    (enable_delay),
        .first_trim      (first_trim),
        .gain_ratio      (current_n),
        .alpha           (alpha),
        .beta            (beta),
        .fll_gain        (fll_gain),
        .restore_x_code  (restore_x_code),
        .restore_x_above (restore_x_above),
        .restore_x_below (restore_x_below),
        .restore_band    (restore_band),
        .restore_coarse  (restore_coarse),
        .restore_fine    (restore_fine),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .cross_enable    (cross_enable),
        .mode            (mode),
        .x_code          (x_code),
        .x_above         (x_above),
        .x_below         (x_below),
        .cal_band        (cal_band),
        .coarse          (coarse),
        .fine            (fine)
    );

    // ======================================================================= band search
    freq_count counter (
        .fb      (fb),
        .ref_clk (ref_clk),
        .rst     (rst),
        .count   (fb_count)
    );

    always_comb begin
        search_index = '0;
        for (int i = 8; i >= 0; i--)
            if (pending[i]) search_index = 4'(i);
        search_ratio = 5'd8 + {1'b0, search_index};
    end

    band_search search (
        .clk    (ref_clk),
        .rst    (rst || mode == OFF),
        .start  (mode == SEARCH && !search_launched && pending != '0),
        .ratio  (search_ratio),
        .count  (fb_count),
        .busy   (),
        .done   (search_done),
        .coarse (search_coarse),
        .fine   (search_fine),
        .div_n  (search_n)
    );

    // ======================================================================= calibration
    // A warm start loads the restored results on the edge that leaves OFF,
    // so the sequencer's reset must let that edge through.
    assign warm_start = mode == OFF && run && warm;

    cal_sequencer calibration (
        .clk             (ref_clk),
        .rst             (rst || (mode == OFF && !warm_start)),
        .start           (cal_start),
        .band            (table_coarse),
        .x_start         (x_start),
        .guard           (guard),
        .near_guard      (near_guard),
        .main_fb         (fb),
        .replica_fb      (replica_fb),
        .comp_leads      (comp_leads),
        .restore         (warm_start),
        .restore_x_code  (restore_x_code),
        .restore_x_above (restore_x_above),
        .restore_x_below (restore_x_below),
        .restore_band    (restore_band),
        .busy            (),
        .done            (cal_done),
        .cal_fail        (cal_fail),
        .x_code          (x_code),
        .x_above         (x_above),
        .x_below         (x_below),
        .cal_band        (cal_band),
        .cross_enable    (cross_enable),
        .main_coarse     (cal_main_coarse),
        .main_fine       (cal_main_fine),
        .replica_coarse  (cal_replica_coarse),
        .replica_fine    (cal_replica_fine),
        .main_enable     (cal_main_enable),
        .replica_enable  (replica_enable),
        .counter_reset   (cal_counter_reset),
        .arbiter_clear   (arbiter_clear),
        .div_n           (cal_n)
    );

    // ======================================================================= ratio table
    ratio_change ratio_table (
        .clk           (ref_clk),
        .rst           (rst),
        .clear         (table_clear),
        .store         (table_store),
        .store_ratio   (store_ratio),
        .store_coarse  (store_coarse),
        .store_fine    (store_fine),
        .interpolate   (interpolate),
        .x_code        (x_code),
        .lookup_ratio  (lookup_ratio),
        .div_n_request (div_n_request),
        .busy          (table_busy),
        .table_valid   (table_valid),
        .table_coarse  (table_coarse),
        .table_fine    (table_fine),
        .div_n         (div_n)
    );

    // ======================================================================= standby and restart
    standby restart (
        .clk          (ref_clk),
        .rst          (rst),
        .park         (park),
        .start        (restart_start),
        .ratio        (current_n),
        .enable_delay (enable_delay),
        .first_trim   (first_trim),
        .dco_enable   (standby_enable),
        .delay_select (standby_delay),
        .div_rst      (standby_div_rst),
        .tdc_hold     (standby_tdc_hold),
        .arming       (arming),
        .first_n      (first_n),
        .started      (started)
    );

    // ======================================================================= acquisition
    freq_lock frequency_lock (
        .clk          (ref_clk),
        .rst          (rst),
        .load         (fll_load),
        .coarse_start (fll_coarse_start),
        .fine_start   (fll_fine_start),
        .enable       (mode == ACQUIRE),
        .error        (error),
        .gain         (fll_gain),
        .x_code       (x_code),
        .x_above      (x_above),
        .x_below      (x_below),
        .cal_band     (cal_band),
        .hysteresis   (hysteresis),
        .cross_enable (cross_enable),
        .coarse       (fll_coarse),
        .fine         (fll_fine),
        .settled      (fll_settled)
    );

    lock_detect lock (
        .clk      (ref_clk),
        .rst      (rst),
        .enable   (mode == TRACK),
        .blank    (blank),
        .error    (error),
        .locked   (phase_locked),
        .lost     (lost),
        .blanking ()
    );

    // ======================================================================= tracking loop
    loop_logic core (
        .ref_clk      (ref_clk),
        .rst          (loop_rst),
        .tdc_q        (tdc_q),
        .x_code       (x_code),
        .x_above      (x_above),
        .x_below      (x_below),
        .cal_band     (cal_band),
        .alpha        (alpha),
        .beta         (beta),
        .fll_gain     (fll_gain),
        .ratio        (current_n),
        .coarse_start (loop_coarse_start),
        .fine_start   (loop_fine_start),
        .hysteresis   (hysteresis),
        .cross_enable (cross_enable),
        .pass         (pass),
        .seg          (seg),
        .fine_code    (fine_code),
        .div_n        (),
        .coarse       (coarse),
        .fine         (fine),
        .fraction     ()
    );

    // Replica word, decoded and registered as the main word is.
    code_register replica_register (
        .clk           (ref_clk),
        .rst           (1'b1),
        .coarse_start  (cal_replica_coarse),
        .fine_start    (cal_replica_fine),
        .coarse_next   (5'd0),
        .fine_next     (9'd0),
        .fraction_next (8'd0),
        .coarse        (),
        .fine          (),
        .fraction      (),
        .pass          (replica_pass),
        .seg           (replica_seg),
        .fine_code     (replica_fine_code)
    );

    // ======================================================================= path control
    always_comb begin
        loop_rst          = mode != TRACK;
        loop_coarse_start = hold_coarse;
        loop_fine_start   = hold_fine;
        div_n_request     = current_n;
        lookup_ratio      = (mode == TRACK || mode == CHANGE) ? ratio : current_n;

        case (mode)
            SEARCH: begin
                loop_coarse_start = search_coarse;
                loop_fine_start   = search_fine;
                div_n_request     = search_n;
            end
            CALIBRATE: begin
                loop_coarse_start = cal_main_coarse;
                loop_fine_start   = cal_main_fine;
                div_n_request     = cal_n;
            end
            ACQUIRE: begin
                loop_coarse_start = fll_coarse;
                loop_fine_start   = fll_fine;
            end
            CHANGE: begin
                loop_coarse_start = table_coarse;
                loop_fine_start   = table_fine;
                div_n_request     = ratio;
            end
            default: ;
        endcase
        if (arming)
            div_n_request = first_n;

        // both rings race from their enables with no added delay
        if (mode == CALIBRATE) begin
            dco_enable   = cal_main_enable;
            div_rst      = cal_counter_reset;
            delay_select = '0;
        end else begin
            dco_enable   = standby_enable;
            div_rst      = standby_div_rst;
            delay_select = standby_delay;
        end
        replica_div_rst = cal_counter_reset;
        tdc_hold        = standby_tdc_hold && mode != CALIBRATE;

        park             = mode == OFF || mode == CALIBRATE || mode == STANDBY
                           || (mode == RESTART && restart_step == 2'd0);
        restart_start    = (mode == WAKE || mode == RESTART) && restart_step == 2'd1;
        fll_load         = arming || mode == CHANGE || (mode == TRACK && lost);
        fll_coarse_start = (mode == CHANGE) ? table_coarse : (mode == TRACK) ? coarse : hold_coarse;
        fll_fine_start   = (mode == CHANGE) ? table_fine   : (mode == TRACK) ? fine   : hold_fine;
        blank            = (arming && mode == RESTART) || mode == CHANGE;

        // entry actions wait one cycle, so that a code stored on the way in
        // is read back
        entering      = mode != mode_last;
        cal_start     = mode == CALIBRATE && entering;
        interpolate   = mode == INTERPOLATE && entering;

        table_clear   = mode == OFF;
        table_store   = search_done || (mode == TRACK && locked && !locked_last)
                        || (mode == TRACK && locked && (standby_request || ratio != current_n));
        store_ratio   = search_done ? search_ratio : current_n;
        store_coarse  = search_done ? search_coarse : coarse;
        store_fine    = search_done ? search_fine : fine;
    end

    // ======================================================================= frequency watch
    // A ring running at a multiple of the target puts an fb edge near
    // every REF edge and can hold the TDC in range, so the fb count of
    // every 32 cycles of tracking must also be 32, give or take one. Lock
    // is reported only after one such window has passed, because a phase
    // held in range from the handover meets the lock count on the same
    // edge as the first window.
    always_comb begin
        watch_count    = fb_count - watch_start;
        frequency_lost = mode == TRACK && watch_timer == 5'd31
                         && (watch_count < 10'd31 || watch_count > 10'd33);
        locked         = phase_locked && watch_passed;
    end

    always_ff @(posedge ref_clk)
        if (rst || mode != TRACK) begin
            watch_timer  <= '0;
            watch_start  <= fb_count;
            watch_passed <= 1'b0;
        end else begin
            watch_timer <= watch_timer + 5'd1;
            if (watch_timer == 5'd31) begin
                watch_start  <= fb_count;
                watch_passed <= !frequency_lost;
            end
        end

    // ======================================================================= sequence
    always_ff @(posedge ref_clk)
        if (rst) begin
            mode            <= OFF;
            current_n       <= 5'd16;
            pending         <= '0;
            searched        <= '0;
            calibrated      <= 1'b0;
            search_launched <= 1'b0;
            restart_step    <= '0;
            acquire_timer   <= '0;
            hold_coarse     <= '0;
            hold_fine       <= '0;
            locked_last     <= 1'b0;
            mode_last       <= OFF;
            unlocked_loss   <= 1'b0;
        end else begin
            if (locked && !locked_last)
                unlocked_loss <= 1'b0;

            locked_last <= locked;
            mode_last   <= mode;

            if (!run && mode != OFF) begin
                mode <= OFF;

            end else case (mode)

                // warm start: calibration results and code restored by
                // software, then the restart path of a relock
                OFF:
                    if (warm_start) begin
                        mode         <= RESTART;
                        restart_step <= 2'd0;
                        current_n    <= ratio;
                        calibrated   <= 1'b1;
                        pending      <= '0;
                        hold_coarse  <= restore_coarse;
                        hold_fine    <= restore_fine;

                    // cold start: every ratio's table entry is forgotten, and
                    // N = 8, N = 16 and the requested N are searched
                    end else if (run) begin
                        mode         <= WAKE;
                        restart_step <= 2'd1;
                        current_n    <= ratio;
                        calibrated   <= 1'b0;
                        pending      <= 9'b1_0000_0001 | (9'd1 << (ratio - 5'd8));
                        searched     <= 9'b1_0000_0001 | (9'd1 << (ratio - 5'd8));
                    end

                WAKE:
                    if (started)
                        mode <= SEARCH;
                    else
                        restart_step <= 2'd2;

                SEARCH:
                    if (search_done) begin
                        search_launched <= 1'b0;
                        pending         <= pending & ~(9'd1 << search_index);
                        if ((pending & ~(9'd1 << search_index)) == '0) begin
                            if (!calibrated)
                                mode <= CALIBRATE;
                            else begin
                                mode         <= RESTART;
                                restart_step <= 2'd0;
                                if (search_ratio == current_n) begin
                                    hold_coarse <= search_coarse;
                                    hold_fine   <= search_fine;
                                end else begin
                                    hold_coarse <= table_coarse;
                                    hold_fine   <= table_fine;
                                end
                            end
                        end
                    end else if (!search_launched && pending != '0)
                        search_launched <= 1'b1;

                // no X: every ratio gets a searched code of its own
                CALIBRATE:
                    if (cal_done && !entering) begin
                        calibrated <= 1'b1;
                        if (!cal_fail)
                            mode <= INTERPOLATE;
                        else if ((~searched & 9'h1FF) != '0) begin
                            mode         <= WAKE;
                            restart_step <= 2'd1;
                            pending      <= ~searched & 9'h1FF;
                            searched     <= 9'h1FF;
                        end else begin
                            mode         <= RESTART;
                            restart_step <= 2'd0;
                            hold_coarse  <= table_coarse;
                            hold_fine    <= table_fine;
                        end
                    end

                INTERPOLATE:
                    if (!table_busy && !entering) begin
                        mode         <= RESTART;
                        restart_step <= 2'd0;
                        hold_coarse  <= table_coarse;
                        hold_fine    <= table_fine;
                    end

                RESTART:
                    if (arming) begin
                        mode          <= ACQUIRE;
                        acquire_timer <= 8'(ACQUIRE_CYCLES - 1);
                    end else if (restart_step != 2'd2)
                        restart_step <= restart_step + 2'd1;

                // an acquisition that does not settle is searched again
                ACQUIRE:
                    if (fll_settled)
                        mode <= TRACK;
                    else if (acquire_timer == 0) begin
                        mode     <= SEARCH;
                        pending  <= 9'd1 << (current_n - 5'd8);
                    end else
                        acquire_timer <= acquire_timer - 8'd1;

                TRACK:
                    if (standby_request) begin
                        mode        <= STANDBY;
                        hold_coarse <= coarse;
                        hold_fine   <= fine;
                    end else if (ratio != current_n) begin
                        current_n <= ratio;
                        if (table_valid)
                            mode <= CHANGE;
                        else begin
                            mode    <= SEARCH;
                            pending <= 9'd1 << (ratio - 5'd8);
                        end
                    // a second loss without lock between, a wrong fb count or
                    // no X: band search again
                    end else if (lost || frequency_lost) begin
                        if (cal_fail || frequency_lost || unlocked_loss) begin
                            mode    <= SEARCH;
                            pending <= 9'd1 << (current_n - 5'd8);
                        end else begin
                            mode          <= ACQUIRE;
                            acquire_timer <= 8'(ACQUIRE_CYCLES - 1);
                            unlocked_loss <= 1'b1;
                        end
                    end

                STANDBY:
                    if (!standby_request) begin
                        mode         <= RESTART;
                        restart_step <= 2'd0;
                    end

                CHANGE: begin
                    mode          <= ACQUIRE;
                    acquire_timer <= 8'(ACQUIRE_CYCLES - 1);
                end

                default:
                    mode <= OFF;

            endcase
        end

endmodule
