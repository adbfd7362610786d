// ============================================================================
// bucvtc_control.sv    code and trim registers of the converter
// ============================================================================
`timescale 1ns/1ps

module bucvtc_control #(
    parameter logic [5:0] TRIM_RESET = 6'd38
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

    // Odd taps are inverting, so they read 1 at rest
    localparam logic [32:1] IDLE = 32'h5555_5555;

    logic [32:1] thermometer;
    logic [32:1] taps;
    logic [5:0]  count;

    // ---- thermometer register ----------------------------------------------
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            thermometer <= IDLE;
        else
            thermometer <= T;
    end

    // ---- code decode -------------------------------------------------------
    // CODE and OVER are combinational from the thermometer register, so the
    // count has a whole period. The flow must give them an output-delay budget.
    assign taps = thermometer ^ IDLE;

    always_comb begin
        count = '0;
        for (int k = 1; k <= 32; k++)
            count = count + 6'(taps[k]);
    end

    assign CODE = count[5] ? 5'd31 : count[4:0];
    assign OVER = taps[32];

    // ---- trim register -----------------------------------------------------
    // The trim search is not built yet. TRIM holds its reset value, CAL and
    // CAL_DONE stay low and CAL_START is ignored.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            TRIM <= TRIM_RESET;
        else
            TRIM <= TRIM;
    end

    assign CAL      = 1'b0;
    assign CAL_DONE = 1'b0;

endmodule
