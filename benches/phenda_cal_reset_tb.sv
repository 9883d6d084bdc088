// Phenda calibration logic reset test
`timescale 1ns / 1ps

module phenda_cal_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLED = 1.0;
    localparam real DECISION_DELAY = 0.3;
    localparam int RESET_CYCLES = 3;
    localparam int INTERRUPT_EDGE = 17;
    localparam int CYCLE_LIMIT = 64;
    localparam int AFTER_DONE_CYCLES = 4;
    localparam logic [31:0] SEED = 32'h7265_7374;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_out = 1'bx;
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
    int          unknown_outputs = 0;
    int          samples = 0;

    // Drive a seeded decision in every hold phase out of reset
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            state = state ^ (state << 13);
            state = state ^ (state >> 17);
            state = state ^ (state << 5);
            #(DECISION_DELAY) cmp_out = state[31];
        end
    end

    // Count the output bits that are X or Z
    task automatic sample(string when);
        logic [9:0] outputs;
        int         unknown;
        outputs = {done, cmp_en, short_en, swap, code};
        unknown = 0;
        for (int index = 0; index < 10; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        if (unknown != 0) $display("%0d unknown output bits %s: %b", unknown, when, outputs);
        unknown_outputs += unknown;
        samples++;
    endtask

    // Hold reset with cmp_out unknown, then release it in the hold phase
    task automatic reset_and_release(string name);
        cmp_out = 1'bx;
        rst_n = 1'b0;
        #(SETTLED / 2) sample($sformatf("as %s is asserted", name));
        repeat (RESET_CYCLES) begin
            @(posedge clk) #(SETTLED) sample($sformatf("in %s", name));
            @(negedge clk) #(SETTLED) sample($sformatf("in %s", name));
        end
        rst_n = 1'b1;
        #(SETTLED / 2) sample($sformatf("at the release of %s", name));
    endtask

    // Follow the edges to done, or to an interrupting reset
    task automatic run_edges(int last_edge, output bit finished);
        int done_edge;
        done_edge = -1;
        finished = 1'b0;
        for (int edge_index = 0; edge_index < last_edge; edge_index++) begin
            @(posedge clk) #(SETTLED) sample($sformatf("after edge %0d", edge_index));
            @(negedge clk) #(SETTLED) sample($sformatf("in the hold phase after edge %0d", edge_index));
            if (done === 1'b1 && done_edge < 0) done_edge = edge_index;
            if (done_edge >= 0 && edge_index >= done_edge + AFTER_DONE_CYCLES) begin
                finished = 1'b1;
                return;
            end
        end
    endtask

    initial begin
        bit finished;
        $display("phenda_cal reset test, seed %h", SEED);

        // Reset from power-up
        #(SETTLED / 2);
        $display("reset from power-up");
        reset_and_release("the first reset");
        run_edges(INTERRUPT_EDGE, finished);

        // Reset again in the middle of the calibration, then run to done
        @(negedge clk) #(SETTLED);
        $display("reset again after %0d cycles", INTERRUPT_EDGE);
        reset_and_release("the second reset");
        run_edges(CYCLE_LIMIT, finished);
        if (!finished) begin
            $display("ERROR done did not rise within %0d cycles of the second reset", CYCLE_LIMIT);
            $fatal(1);
        end

        // Reset after done, while the clock gates are shut, then run to done again
        @(negedge clk) #(SETTLED);
        $display("reset again after done");
        reset_and_release("the reset after done");
        run_edges(CYCLE_LIMIT, finished);
        if (!finished) begin
            $display("ERROR done did not rise within %0d cycles of the reset after done", CYCLE_LIMIT);
            $fatal(1);
        end

        $display("%0d samples of 10 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
