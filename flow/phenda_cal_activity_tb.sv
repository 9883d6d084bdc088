// Phenda calibration logic activity testbench
`timescale 1ns / 1ps

module phenda_cal_activity_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLED = 1.0;
    localparam real DECISION_DELAY = 0.3;
    localparam real WINDOW_LEAD = 1.25;
    localparam int RESET_CYCLES = 3;
    localparam int DONE_EDGE = 34;
    localparam int SEARCH_FIRST_EDGE = 1;
    localparam int DONE_FIRST_EDGE = 37;
    localparam int WINDOW_CYCLES = 33;
    localparam logic [31:0] SEED = 32'h6163_7476;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_out = 1'b0;
    logic       window_end = 1'b0;
    logic [5:0] code;
    logic       swap;
    logic       short_en;
    logic       cmp_en;
    logic       done;

    phenda_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp_out  (cmp_out),
        .code     (code),
        .swap     (swap),
        .short_en (short_en),
        .cmp_en   (cmp_en),
        .done     (done)
    );

    always #(PERIOD / 2) clk = !clk;

    logic [31:0] state = SEED;
    string       window;
    string       vcd_path;
    string       trace_path;
    int          trace;
    int          first_edge;
    int          done_edge = -1;

    // Fire the comparator in every hold phase while it is enabled
    // After done the comparator is off and its latch holds cmp_out.
    always @(negedge clk) begin
        if (rst_n === 1'b1 && cmp_en === 1'b1) begin
            state = state ^ (state << 13);
            state = state ^ (state >> 17);
            state = state ^ (state << 5);
            #(DECISION_DELAY) cmp_out = state[31];
        end
    end

    // Dump one window of whole periods, each edge inside it counted once
    // The window opens and closes a quarter period before a rising edge, where nothing switches.
    // window_end marks the last time stamp, so that the dump spans the whole window, and the run
    // ends at it.
    task automatic dump_window(int edge_count);
        $dumpfile(vcd_path);
        $dumpvars(0, phenda_cal_activity_tb);
        #(edge_count * PERIOD);
        window_end = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", vcd_path) ||
            !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "usage: +window=search|done +vcd=FILE +trace=FILE");
        if (window == "search") first_edge = SEARCH_FIRST_EDGE;
        else if (window == "done") first_edge = DONE_FIRST_EDGE;
        else $fatal(1, "unknown window %s", window);
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "cannot write %s", trace_path);
        $display("phenda_cal activity testbench, seed %h, %s window", SEED, window);

        // Reset and release in the hold phase
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk) #(SETTLED) rst_n = 1'b1;

        // Open the window before its first edge and follow the outputs until it closes
        fork
            begin
                #((first_edge - 0.5) * PERIOD - SETTLED - WINDOW_LEAD);
                $display("window opens at %.2f ns", $realtime);
                dump_window(WINDOW_CYCLES);
                $display("window closes at %.2f ns", $realtime);
            end
            begin
                for (int edge_index = 1; edge_index < first_edge + WINDOW_CYCLES; edge_index++) begin
                    @(posedge clk) #(SETTLED);
                    $fdisplay(trace, "%0d %b %b %b %b %b", edge_index, code, swap, short_en, cmp_en, done);
                    if (done === 1'b1 && done_edge < 0) done_edge = edge_index;
                end
                @(posedge window_end);
            end
        join
        $fclose(trace);

        // Check that done rose on its edge, and not inside the search window
        if (window == "done") begin
            $display("done rose at edge %0d", done_edge);
            if (done_edge != DONE_EDGE) $fatal(1, "done rose at edge %0d, expected %0d", done_edge, DONE_EDGE);
        end else if (done_edge >= 0) begin
            $fatal(1, "done rose at edge %0d, inside the search window", done_edge);
        end
        $finish;
    end

endmodule
