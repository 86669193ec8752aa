// ---------------------------------------------------------------------------
// registers.sv: control, gain table and status registers
// ---------------------------------------------------------------------------

module registers (
    input  logic        clk,
    input  logic        rst,
    input  logic        write,
    input  logic [5:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // settings
    output logic        run,
    output logic        standby,
    output logic        warm,
    output logic [4:0]  ratio,
    output logic        ratio_written,
    output logic [8:0]  x_start,
    output logic [5:0]  guard,
    output logic [5:0]  near_guard,
    output logic [8:0]  hysteresis,
    output logic [4:0]  enable_delay,
    output logic [1:0]  first_trim,
    input  logic [4:0]  gain_ratio,
    output logic [11:0] alpha,
    output logic [11:0] beta,
    output logic [11:0] fll_gain,

    // warm start
    output logic [8:0]  restore_x_code,
    output logic [8:0]  restore_x_above,
    output logic [8:0]  restore_x_below,
    output logic [4:0]  restore_band,
    output logic [4:0]  restore_coarse,
    output logic [8:0]  restore_fine,

    // status
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        cross_enable,
    input  logic [3:0]  mode,
    input  logic [8:0]  x_code,
    input  logic [8:0]  x_above,
    input  logic [8:0]  x_below,
    input  logic [4:0]  cal_band,
    input  logic [4:0]  coarse,
    input  logic [8:0]  fine
);

    // ======================================================================= map
    localparam logic [5:0] CONTROL      = 6'h00;
    localparam logic [5:0] RATIO        = 6'h01;
    localparam logic [5:0] X_START      = 6'h02;
    localparam logic [5:0] GUARD        = 6'h03;
    localparam logic [5:0] HYSTERESIS   = 6'h04;
    localparam logic [5:0] RELOCK       = 6'h05;
    localparam logic [5:0] STATUS       = 6'h06;
    localparam logic [5:0] X_CODE       = 6'h07;
    localparam logic [5:0] CODE         = 6'h08;
    localparam logic [5:0] X_ABOVE      = 6'h09;
    localparam logic [5:0] X_BELOW      = 6'h0A;
    localparam logic [5:0] CAL_BAND     = 6'h0B;
    localparam logic [1:0] ALPHA_TABLE  = 2'd1;
    localparam logic [1:0] BETA_TABLE   = 2'd2;
    localparam logic [1:0] FLL_TABLE    = 2'd3;

    // Reset gains keep the loop gain alpha N dT / dTDC at 0.21 and the FLL
    // step at dTDC / (N dT) codes per step of drift, for dTDC / dT = 45. The
    // transistor fits of the TDC step and the DCO fine step give 45.3 at tt,
    // 50.5 at ss_hot and 44.5 at ff_cold.
    localparam int ALPHA_N = 2419;
    localparam int BETA_N  = 84;
    localparam int FLL_N   = 11520;

    logic [11:0] alpha_table [0:8];
    logic [11:0] beta_table  [0:8];
    logic [11:0] fll_table   [0:8];
    logic [3:0]  table_index;
    logic [1:0]  table_select;
    logic [3:0]  gain_index;
    logic        table_write;

    assign table_index  = address[3:0];
    assign table_select = address[5:4];
    assign table_write  = write && table_select != 2'd0 && table_index <= 4'd8;
    assign gain_index   = (gain_ratio < 5'd8) ? 4'd0 : (gain_ratio > 5'd16) ? 4'd8 : 4'(gain_ratio - 5'd8);
    assign alpha        = alpha_table[gain_index];
    assign beta         = beta_table[gain_index];
    assign fll_gain     = fll_table[gain_index];

    // ======================================================================= writes
    always_ff @(posedge clk)
        if (rst) begin
            run           <= 1'b0;
            standby       <= 1'b0;
            warm          <= 1'b0;
            ratio         <= 5'd16;
            ratio_written <= 1'b0;
            x_start       <= 9'd192;
            guard         <= 6'd40;
            near_guard    <= 6'd20;
            hysteresis    <= 9'd80;
            enable_delay  <= '0;
            first_trim    <= '0;

            restore_x_code  <= 9'd511;
            restore_x_above <= 9'd511;
            restore_x_below <= 9'd511;
            restore_band    <= '0;
            restore_coarse  <= '0;
            restore_fine    <= '0;

            for (int i = 0; i < 9; i++) begin
                alpha_table[i] <= 12'((ALPHA_N + (8 + i) / 2) / (8 + i));
                beta_table[i]  <= 12'((BETA_N + (8 + i) / 2) / (8 + i));
                fll_table[i]   <= 12'((FLL_N + (8 + i) / 2) / (8 + i));
            end
        end else begin
            ratio_written <= 1'b0;
            if (write)
                case (address)
                    CONTROL: begin
                        run     <= write_data[0];
                        standby <= write_data[1];
                        warm    <= write_data[2];
                    end
                    RATIO:
                        // ratios outside 8 to 16 are ignored
                        if (write_data[4:0] >= 5'd8 && write_data[4:0] <= 5'd16
                            && write_data[15:5] == '0) begin
                            ratio         <= write_data[4:0];
                            ratio_written <= write_data[4:0] != ratio;
                        end
                    X_START:    x_start    <= write_data[8:0];
                    GUARD: begin
                        guard      <= write_data[5:0];
                        near_guard <= write_data[13:8];
                    end
                    HYSTERESIS: hysteresis <= write_data[8:0];
                    RELOCK: begin
                        enable_delay <= write_data[4:0];
                        first_trim   <= write_data[9:8];
                    end

                    // results of an earlier calibration, for a warm start
                    X_CODE:   restore_x_code  <= write_data[8:0];
                    X_ABOVE:  restore_x_above <= write_data[8:0];
                    X_BELOW:  restore_x_below <= write_data[8:0];
                    CAL_BAND: restore_band    <= write_data[4:0];
                    CODE: begin
                        restore_coarse <= write_data[13:9];
                        restore_fine   <= write_data[8:0];
                    end
                    default: ;
                endcase
            if (table_write)
                case (table_select)
                    ALPHA_TABLE: alpha_table[table_index] <= write_data[11:0];
                    BETA_TABLE:  beta_table[table_index]  <= write_data[11:0];
                    FLL_TABLE:   fll_table[table_index]   <= write_data[11:0];
                    default: ;
                endcase
        end

    // ======================================================================= reads
    always_comb begin
        read_data = '0;
        case (address)
            CONTROL:    read_data = {13'd0, warm, standby, run};
            RATIO:      read_data = {11'd0, ratio};
            X_START:    read_data = {7'd0, x_start};
            GUARD:      read_data = {2'd0, near_guard, 2'd0, guard};
            HYSTERESIS: read_data = {7'd0, hysteresis};
            RELOCK:     read_data = {6'd0, first_trim, 3'd0, enable_delay};
            STATUS:     read_data = {8'd0, mode, 1'b0, cross_enable, cal_fail, locked};
            X_CODE:     read_data = {7'd0, x_code};
            CODE:       read_data = {2'd0, coarse, fine};
            X_ABOVE:    read_data = {7'd0, x_above};
            X_BELOW:    read_data = {7'd0, x_below};
            CAL_BAND:   read_data = {11'd0, cal_band};
            default:
                if (table_select != 2'd0 && table_index <= 4'd8)
                    case (table_select)
                        ALPHA_TABLE: read_data = {4'd0, alpha_table[table_index]};
                        BETA_TABLE:  read_data = {4'd0, beta_table[table_index]};
                        FLL_TABLE:   read_data = {4'd0, fll_table[table_index]};
                        default: ;
                    endcase
        endcase
    end

endmodule
