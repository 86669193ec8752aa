// ---------------------------------------------------------------------------
// standby.sv: DCO park and REF-aligned restart
// ---------------------------------------------------------------------------
// A restart releases the counter and raises the DCO enable on one REF edge.
// The enable then passes an analog delay line set by delay_select, and the
// counter's first count is shortened by first_trim DCO periods, so that the
// first fb lands inside the TDC range one reference period later. N minus
// the trim is launched on the falling edge before the restart and N on the
// falling edge after it, ahead of the first terminal count.

module standby (
    input  logic       clk,
    input  logic       rst,
    input  logic       park,
    input  logic       start,
    input  logic [4:0] ratio,
    input  logic [4:0] enable_delay,
    input  logic [1:0] first_trim,
    output logic       dco_enable,
    output logic [4:0] delay_select,
    output logic       div_rst,
    output logic       tdc_hold,
    output logic       arming,
    output logic [4:0] first_n,
    output logic       started
);

    typedef enum logic [1:0] {RUNNING, PARKED, ARMED} state_t;

    state_t state;

    assign first_n = ratio - {3'd0, first_trim};

    always_ff @(posedge clk)
        if (rst) begin
            state        <= PARKED;
            dco_enable   <= 1'b0;
            delay_select <= '0;
            div_rst      <= 1'b1;
            tdc_hold     <= 1'b1;
            arming       <= 1'b0;
            started      <= 1'b0;
        end else begin
            started <= 1'b0;
            case (state)

                RUNNING:
                    if (park) begin
                        state      <= PARKED;
                        dco_enable <= 1'b0;
                        div_rst    <= 1'b1;
                        tdc_hold   <= 1'b1;
                    end

                PARKED: begin
                    // the delay line only changes while the ring is stopped
                    delay_select <= enable_delay;
                    if (start && !park) begin
                        state  <= ARMED;
                        arming <= 1'b1;
                    end
                end

                ARMED: begin
                    state      <= RUNNING;
                    arming     <= 1'b0;
                    dco_enable <= 1'b1;
                    div_rst    <= 1'b0;
                    tdc_hold   <= 1'b0;
                    started    <= 1'b1;
                end

                default:
                    state <= PARKED;

            endcase
        end

endmodule
