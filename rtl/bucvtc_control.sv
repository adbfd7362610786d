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

    logic [32:1] fours;
    logic [32:1] eights;
    logic [32:1] thermometer;
    logic        over;
    logic [32:1] halves;
    state_t      state;
    logic [2:0]  bit_index;
    logic [4:0]  skip;
    logic        start_last;

    // ---- sorting ahead of the register --------------------------------------
    // The count after the register must settle within half a period at the
    // slow corner, so the taps are sorted (ones first) in groups of eight in
    // the time left between T and the edge. Sorting keeps the number of ones,
    // so a bubble is still counted, and a thermometer without bubbles passes
    // unchanged.
    for (genvar group = 0; group < 8; group++) begin : quad
        bucvtc_sort4 sorter (
            .taps   (T[4*group+4 : 4*group+1]),
            .sorted (fours[4*group+4 : 4*group+1])
        );
    end

    for (genvar group = 0; group < 4; group++) begin : octet
        bucvtc_merge #(.N(4)) merger (
            .a      (fours[8*group+4 : 8*group+1]),
            .b      (fours[8*group+8 : 8*group+5]),
            .merged (eights[8*group+8 : 8*group+1])
        );
    end

    // ---- thermometer register ----------------------------------------------
    // OVER is tap 32 itself, which sorting may move, so it has its own flop.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            thermometer <= '0;
            over        <= 1'b0;
        end else begin
            thermometer <= eights;
            over        <= T[32];
        end
    end

    // ---- code decode -------------------------------------------------------
    // CODE and OVER are combinational from the register, so the flow gives
    // them an output-delay budget.
    for (genvar half = 0; half < 2; half++) begin : sixteen
        bucvtc_merge #(.N(8)) merger (
            .a      (thermometer[16*half+8 : 16*half+1]),
            .b      (thermometer[16*half+16 : 16*half+9]),
            .merged (halves[16*half+16 : 16*half+1])
        );
    end

    bucvtc_encode encoder (
        .low  (halves[16:1]),
        .high (halves[32:17]),
        .code (CODE)
    );

    assign OVER = over;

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


// ============================================================================
// Sorting network of the ones count
// ============================================================================

// Synthesis keeps each stage as a block of its own. Flattened, the mapper
// restructured the stages into paths of twice the depth.

// ---- four taps, ones first ---------------------------------------------------
(* keep_hierarchy *)
module bucvtc_sort4 (
    input  logic [4:1] taps,
    output logic [4:1] sorted
);

    assign sorted[1] = |taps;
    assign sorted[2] = (taps[1] & (taps[2] | taps[3] | taps[4])) | (taps[2] & (taps[3] | taps[4]))
                     | (taps[3] & taps[4]);
    assign sorted[3] = (taps[1] & taps[2] & (taps[3] | taps[4])) | (taps[3] & taps[4] & (taps[1] | taps[2]));
    assign sorted[4] = &taps;

endmodule

// ---- two sorted groups into one ------------------------------------------------
// merged[k] is set when a holds at least i ones and b at least k - i, for
// some i.
(* keep_hierarchy *)
module bucvtc_merge #(
    parameter int N = 4
) (
    input  logic [N:1]   a,
    input  logic [N:1]   b,
    output logic [2*N:1] merged
);

    logic [N:0] a_count, b_count;

    assign a_count = {a, 1'b1};
    assign b_count = {b, 1'b1};

    for (genvar k = 1; k <= 2*N; k++) begin : total
        logic [N:0] splits;
        for (genvar i = 0; i <= N; i++) begin : split
            if (k - i >= 0 && k - i <= N)
                assign splits[i] = a_count[i] & b_count[k - i];
            else
                assign splits[i] = 1'b0;
        end
        assign merged[k] = |splits;
    end

endmodule

// ---- code from two sorted halves ---------------------------------------------
// The upper bits come from thresholds of the sum at multiples of four and
// the lower two from each half's own count, which keeps the fan-out of
// every tap low. A sum of 32 reads 31.
(* keep_hierarchy *)
module bucvtc_encode (
    input  logic [16:1] low,
    input  logic [16:1] high,
    output logic [4:0]  code
);

    logic [16:0] low_count, high_count;
    logic [8:1]  quarters;
    logic [7:0]  low_odd, high_odd;
    logic [3:0]  low_two, high_two;
    logic        low_bit0, low_bit1, high_bit0, high_bit1;

    assign low_count  = {low, 1'b1};
    assign high_count = {high, 1'b1};

    // sum of at least 4 x q
    for (genvar q = 1; q <= 8; q++) begin : quarter
        logic [16:0] splits;
        for (genvar i = 0; i <= 16; i++) begin : split
            if (4*q - i >= 0 && 4*q - i <= 16)
                assign splits[i] = low_count[i] & high_count[4*q - i];
            else
                assign splits[i] = 1'b0;
        end
        assign quarters[q] = |splits;
    end

    // each half's count modulo four, from where its ones end
    for (genvar j = 0; j < 8; j++) begin : odd
        assign low_odd[j]  = low[2*j+1] & !low[2*j+2];
        assign high_odd[j] = high[2*j+1] & !high[2*j+2];
    end

    for (genvar j = 0; j < 4; j++) begin : two
        assign low_two[j]  = low[4*j+2] & !low[4*j+4];
        assign high_two[j] = high[4*j+2] & !high[4*j+4];
    end

    assign low_bit0  = |low_odd;
    assign low_bit1  = |low_two;
    assign high_bit0 = |high_odd;
    assign high_bit1 = |high_two;

    assign code[0] = (low_bit0 ^ high_bit0) | quarters[8];
    assign code[1] = (low_bit1 ^ high_bit1 ^ (low_bit0 & high_bit0)) | quarters[8];
    assign code[2] = (quarters[1] & !quarters[2]) | (quarters[3] & !quarters[4]) | (quarters[5] & !quarters[6])
                   | quarters[7];
    assign code[3] = (quarters[2] & !quarters[4]) | quarters[6];
    assign code[4] = quarters[4];

endmodule
