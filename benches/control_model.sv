// ============================================================================
// control_model.sv    reference model of the converter's control logic
// ============================================================================
`timescale 1ns/1ps

module control_model #(
    parameter logic [5:0] TRIM_RESET = 6'd48,
    parameter int         CAL_WAIT   = 5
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

    // The conversion that starts on the edge where TRIM and CAL change is
    // spoiled in any case, so the search skips at least one.
    localparam int SETTLE     = CAL_WAIT > 1 ? CAL_WAIT : 1;
    localparam int FIRST_READ = SETTLE + 1;
    localparam int LAST_READ  = FIRST_READ + 10;
    localparam int REPORT     = LAST_READ + SETTLE;

    localparam int IDLE = -1;

    logic [32:1] captured;
    logic        start_before;
    int          elapsed;

    // ---- code -------------------------------------------------------------
    assign CODE = $countones(captured) > 31 ? 5'd31 : 5'($countones(captured));
    assign OVER = captured[32];

    // ---- search schedule ---------------------------------------------------
    // Edges are counted from the one that raised CAL. The result of a
    // conversion is on T at the edge after the one that started it.
    function automatic bit reads_tap(int edge_number);
        return edge_number >= FIRST_READ && edge_number <= LAST_READ
               && (edge_number - FIRST_READ) % 2 == 0;
    endfunction

    function automatic int bit_read(int edge_number);
        return 5 - (edge_number - FIRST_READ) / 2;
    endfunction

    // Keeps the bit under trial when tap 16 reads 0, then tries the next one
    function automatic logic [5:0] trial(logic [5:0] word, int position, logic tap);
        if (tap)
            word[position] = 1'b0;
        if (position > 0)
            word[position - 1] = 1'b1;
        return word;
    endfunction

    // ---- registers --------------------------------------------------------
    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            captured     <= '0;
            start_before <= 1'b0;
            elapsed      <= IDLE;
            TRIM         <= TRIM_RESET;
            CAL          <= 1'b0;
            CAL_DONE     <= 1'b0;
        end else begin
            captured     <= T;
            start_before <= CAL_START;

            if (elapsed == IDLE) begin
                if (CAL_START && !start_before) begin
                    elapsed  <= 0;
                    TRIM     <= 6'b100000;
                    CAL      <= 1'b1;
                    CAL_DONE <= 1'b0;
                end
            end else if (elapsed + 1 == REPORT) begin
                elapsed  <= IDLE;
                CAL_DONE <= 1'b1;
            end else begin
                elapsed <= elapsed + 1;
                if (reads_tap(elapsed + 1)) begin
                    TRIM <= trial(TRIM, bit_read(elapsed + 1), T[16]);
                    if (bit_read(elapsed + 1) == 0)
                        CAL <= 1'b0;
                end
            end
        end
    end

endmodule
