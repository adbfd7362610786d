// ============================================================================
// bucvtc_control.sv    code register and trim search of the converter
// ============================================================================
`timescale 1ns/1ps

module bucvtc_control #(
    parameter logic [5:0] TRIM_RESET = 6'd48,   // near the words searched at tt (40) and ff_hot (50) on the extracted core
    parameter int         CAL_WAIT   = 5      // divider step bench at ff, high R and C, extracted core
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CAL_START,
    input  logic [32:1] T,
    output logic [4:0]  CODE,
    output logic        OVER,
    output logic [5:0]  TRIM,
    output logic        CAL,
    output logic        CAL_DONE
);

    // A change of TRIM spoils the conversion in flight, so at least one
    // conversion is always skipped after it.
    localparam int WAIT = CAL_WAIT < 1 ? 1 : CAL_WAIT;

    // taps a gated group of the thermometer register
    localparam int GROUP  = 4;
    localparam int GROUPS = 32 / GROUP;

    typedef enum logic [1:0] {IDLE, ENTER, TRIAL, LEAVE} state_t;

    logic [32:1]     thermometer;
    logic [GROUPS:1] group_changed;
    logic [GROUPS:1] group_clock;
    logic [5:0]      count;
    state_t          state;
    logic [2:0]      bit_index;
    logic [4:0]      skip;
    logic            start_last;
    logic            searching;
    logic            search_clock;

    // ---- thermometer register ----------------------------------------------
    // A group is clocked only on an edge where its taps differ from the
    // register. T settles up to 8.1 ns after the edge at ss_cold, so the
    // compare must stay short: it meets the gate's setup with 0.9 ns to spare
    // in the kit's ss liberty, where a count of all 32 taps misses by 5 ns.
    for (genvar g = 1; g <= GROUPS; g++) begin : group
        assign group_changed[g] = T[GROUP*g -: GROUP] != thermometer[GROUP*g -: GROUP];

        bucvtc_clock_gate gate (.CLK(CLK), .GATE(group_changed[g]), .GCLK(group_clock[g]));

        always_ff @(posedge group_clock[g] or negedge RST_N) begin
            if (!RST_N)
                thermometer[GROUP*g -: GROUP] <= '0;
            else
                thermometer[GROUP*g -: GROUP] <= T[GROUP*g -: GROUP];
        end
    end

    // ---- code decode -------------------------------------------------------
    // CODE and OVER are combinational from the thermometer register, so the
    // count has a whole period. The flow must give them an output-delay budget.
    always_comb begin
        count = '0;
        for (int k = 1; k <= 32; k++)
            count = count + 6'(thermometer[k]);
    end

    assign CODE = count[5] ? 5'd31 : count[4:0];
    assign OVER = thermometer[32];

    // ---- search clock gate -------------------------------------------------
    // Between searches the search registers hold still, and their clock is
    // stopped.
    assign searching = state != IDLE || (CAL_START && !start_last);

    bucvtc_clock_gate search_gate (.CLK(CLK), .GATE(searching), .GCLK(search_clock));

    // ---- trim search -------------------------------------------------------
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            start_last <= 1'b0;
        else
            start_last <= CAL_START;
    end

    // Tap 16 is read straight from the TDC at the edge that ends the measured
    // conversion. The flops have held it since their sample, at least 2 ns.
    always_ff @(posedge search_clock or negedge RST_N) begin
        if (!RST_N) begin
            state      <= IDLE;
            TRIM       <= TRIM_RESET;
            CAL        <= 1'b0;
            CAL_DONE   <= 1'b0;
            bit_index  <= '0;
            skip       <= '0;
        end else begin
            case (state)
                IDLE:
                    if (CAL_START && !start_last) begin
                        state     <= ENTER;
                        CAL       <= 1'b1;
                        CAL_DONE  <= 1'b0;
                        TRIM      <= 6'b100000;
                        bit_index <= 3'd5;
                        skip      <= 5'(WAIT);
                    end

                // reference settling, first trial already applied
                ENTER:
                    if (skip > 1) begin
                        skip <= skip - 1'b1;
                    end else begin
                        state <= TRIAL;
                        skip  <= '0;
                    end

                // one discarded and one measured conversion a bit
                TRIAL:
                    if (skip != 0) begin
                        skip <= skip - 1'b1;
                    end else begin
                        if (T[16])
                            TRIM[bit_index] <= 1'b0;
                        if (bit_index != 0) begin
                            TRIM[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                            skip      <= 5'd1;
                        end else begin
                            state <= LEAVE;
                            CAL   <= 1'b0;
                            skip  <= 5'(WAIT);
                        end
                    end

                // sense settling before the search reports
                LEAVE:
                    if (skip > 1) begin
                        skip <= skip - 1'b1;
                    end else begin
                        state    <= IDLE;
                        CAL_DONE <= 1'b1;
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule

// ---- clock gate ------------------------------------------------------------
// Synthesis places the kit's latch-based gate. The model passes a clock pulse
// when GATE was high at the end of the low phase before it, as the cell does.
module bucvtc_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
    logic enabled;

    always_latch
        if (!CLK)
            enabled <= GATE;

    assign GCLK = CLK && enabled;
`endif

endmodule
