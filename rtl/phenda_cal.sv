// Phenda offset calibration
module phenda_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    output logic [5:0] code,
    output logic       swap,
    output logic       short_en,
    output logic       cmp_en,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [5:0] SEARCH_A_FIRST = 6'd5;
    localparam logic [5:0] SEARCH_A_LAST = 6'd15;
    localparam logic [5:0] SEARCH_B_FIRST = 6'd22;
    localparam logic [5:0] SEARCH_B_LAST = 6'd32;

    logic [5:0] cycle;
    logic [5:0] trial;
    logic [5:0] code_a;
    logic       decision;
    logic       keep;
    logic       deciding;
    logic [6:0] mean_sum;
    logic       clock_enable;
    logic       state_clk;
    logic       dac_clk;

    // Decide on the registered comparator output
    // A trial code is set at one edge, judged in that cycle's hold phase and read two edges later.
    // The search B decisions are inverted, because the cross switch swaps the comparator inputs.
    assign keep     = swap ? !decision : decision;
    assign deciding = (cycle >= SEARCH_A_FIRST && cycle <= SEARCH_A_LAST && cycle[0]) ||
                      (cycle >= SEARCH_B_FIRST && cycle <= SEARCH_B_LAST && !cycle[0]);
    assign mean_sum = {1'b0, code_a} + {1'b0, code} + 7'd1;

    // Stop the clock after done
    // Reset clears done asynchronously, which opens the gates again before the next rising edge.
    // The DAC register and the analog enables have a gate of their own, which drives their 8 flops
    // without a clock tree, so that they keep the 0.95 ns output budget of flow/constraints.sdc
    // behind the gate's delay.
    assign clock_enable = !done;

    phenda_clock_gate state_clock_gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (state_clk)
    );

    phenda_clock_gate dac_clock_gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (dac_clk)
    );

    // Capture cmp_out
    // cmp_out arrives late in the cycle and slowest on the last, smallest residues, so it feeds
    // this one flop and nothing else. The flop takes it at the falling edge of the next cycle,
    // before the comparator judges the same code again, which gives it half a period more than
    // the rising edge and still leaves the decision ready for the edge that uses it.
    // It has no reset, because it is loaded at every falling edge and first read five cycles after
    // reset, and a reset released near the falling edge would otherwise miss its recovery time.
    always_ff @(negedge state_clk) begin
        decision <= cmp_out;
    end

    // Sequence the two searches
    always_ff @(posedge state_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= '0;
            trial  <= 6'b100000;
            code_a <= '0;
            done   <= 1'b0;
        end else if (!done) begin
            cycle <= cycle + 6'd1;
            if (deciding) begin
                trial <= trial >> 1;
            end else if (cycle == SEARCH_A_LAST + 6'd1) begin
                code_a <= code;
                trial  <= 6'b100000;
            end else if (cycle == SEARCH_B_LAST + 6'd1) begin
                done <= 1'b1;
            end
        end
    end

    // Drive the DAC and the analog enables
    always_ff @(posedge dac_clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= MID_CODE;
            swap     <= 1'b0;
            short_en <= 1'b1;
            cmp_en   <= 1'b1;
        end else if (!done) begin
            if (deciding) begin
                code <= (code & ~trial) | (keep ? trial : 6'd0) | (trial >> 1);
            end else if (cycle == SEARCH_A_LAST + 6'd1) begin
                code <= MID_CODE;
                swap <= 1'b1;
            end else if (cycle == SEARCH_B_LAST + 6'd1) begin
                code     <= mean_sum[6:1];
                swap     <= 1'b0;
                short_en <= 1'b0;
                cmp_en   <= 1'b0;
            end
        end
    end

endmodule

// Clock gate of the kit
// Synthesis places the kit's sg13g2_lgcp_1. The RTL benches and the co-simulation compile this file
// alone, so they run a model of that cell, a latch that is open while clk is low followed by an AND.
// The gate-level runs use the kit's own model of the cell.
module phenda_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    // Hold the enable while clk is high
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
