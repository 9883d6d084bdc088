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
    localparam logic [4:0] SEARCH_A_START = 5'd4;
    localparam logic [4:0] SEARCH_B_START = 5'd14;

    logic [4:0] cycle;
    logic [5:0] trial;
    logic [5:0] code_a;
    logic       keep;
    logic [5:0] decided;
    logic       searching;
    logic [6:0] mean_sum;

    // Decide the bit under test
    // The search B decisions are inverted, because the cross switch swaps the comparator inputs.
    assign keep      = swap ? !cmp_out : cmp_out;
    assign decided   = keep ? code : (code & ~trial);
    assign searching = (cycle >= SEARCH_A_START && cycle < SEARCH_A_START + 5'd6) ||
                       (cycle >= SEARCH_B_START && cycle < SEARCH_B_START + 5'd6);
    assign mean_sum  = {1'b0, code_a} + {1'b0, decided} + 7'd1;

    // Sequence the two searches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle    <= '0;
            trial    <= 6'b100000;
            code     <= MID_CODE;
            code_a   <= '0;
            swap     <= 1'b0;
            short_en <= 1'b1;
            cmp_en   <= 1'b1;
            done     <= 1'b0;
        end else if (!done) begin
            cycle <= cycle + 5'd1;
            if (searching) begin
                if (!trial[0]) begin
                    code  <= decided | (trial >> 1);
                    trial <= trial >> 1;
                end else if (!swap) begin
                    code_a <= decided;
                    code   <= MID_CODE;
                    trial  <= 6'b100000;
                    swap   <= 1'b1;
                end else begin
                    code     <= mean_sum[6:1];
                    swap     <= 1'b0;
                    short_en <= 1'b0;
                    cmp_en   <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

endmodule
