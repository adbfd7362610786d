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

    typedef enum logic [1:0] {IDLE, ENTER, TRIAL, LEAVE} state_t;

    logic [32:1] thermometer;
    logic [5:0]  count;
    state_t      state;
    logic [2:0]  bit_index;
    logic [4:0]  skip;
    logic        start_last;

    // ---- thermometer register ----------------------------------------------
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            thermometer <= '0;
        else
            thermometer <= T;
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

    // ---- trim search -------------------------------------------------------
    // Tap 16 is read straight from the TDC at the edge that ends the measured
    // conversion. The flops have held it since their sample, at least 2 ns.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= IDLE;
            TRIM       <= TRIM_RESET;
            CAL        <= 1'b0;
            CAL_DONE   <= 1'b0;
            bit_index  <= '0;
            skip       <= '0;
            start_last <= 1'b0;
        end else begin
            start_last <= CAL_START;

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
