// ============================================================================
// control_reset.sv    reset test of bucvtc_control from unknown inputs
// ============================================================================
`timescale 1ns/1ps

module control_reset;
    localparam int RUNNING = 80;        // cycles watched after reset is released
    localparam int SHOWN   = 20;        // unknown samples printed in full

    // ---- stimulus and outputs ----------------------------------------------
    logic        clock   = 1'bx;
    logic        reset_n = 1'bx;
    logic        start   = 1'bx;
    logic [32:1] taps    = 'x;

    logic [4:0]  code;
    logic        over;
    logic [5:0]  trim;
    logic        cal;
    logic        done;

    int          samples = 0;
    int          unknown = 0;
    int          shown   = 0;

    bucvtc_control dut (
        .CLK(clock), .RST_N(reset_n), .CAL_START(start), .T(taps),
        .CODE(code), .OVER(over), .TRIM(trim), .CAL(cal), .CAL_DONE(done)
    );

    // ---- sampling -----------------------------------------------------------
    task automatic sample(string when);
        int bits;
        bits = $countbits({code, over, trim, cal, done}, 1'bx, 1'bz);
        samples++;
        unknown += bits;
        if (bits > 0 && shown < SHOWN) begin
            shown++;
            $display("unknown output bits %s: CODE %b OVER %b TRIM %b CAL %b CAL_DONE %b",
                     when, code, over, trim, cal, done);
        end
    endtask

    function automatic logic [32:1] line(int position);
        logic [32:1] word = '0;
        for (int k = 1; k <= 32; k++)
            word[k] = k <= position;
        return word;
    endfunction

    // One clock period with a sample after each edge
    task automatic period(string when);
        #5 clock = 1'b1;
        #1 sample({when, ", after a rising edge"});
        #4 clock = 1'b0;
        #1 sample({when, ", after a falling edge"});
    endtask

    // ---- sequence -----------------------------------------------------------
    initial begin
        // reset with every other input unknown
        #2 reset_n = 1'b0;
        #1 sample("reset with the clock unknown");
        #5 sample("reset held with the clock unknown");

        // clock running, data and CAL_START still unknown
        clock = 1'b0;
        repeat (4)
            period("reset with T and CAL_START unknown");

        // every input driven, reset still asserted
        start = 1'b0;
        taps  = line(20);
        repeat (4)
            period("reset with driven inputs");

        // released between edges, then a search and a moving thermometer
        #2 reset_n = 1'b1;
        #1 sample("just after release");
        for (int cycle = 0; cycle < RUNNING; cycle++) begin
            start = cycle == 3 || cycle == 50;
            taps  = line((cycle * 7) % 33);
            period($sformatf("cycle %0d after release", cycle));
        end

        $display("samples = %0d unknown_outputs = %0d", samples, unknown);
        $finish;
    end

endmodule
