// Phenda calibration logic testbench
`timescale 1ns / 1ps

// Schedule of phenda_cal in rising edges from reset release, the first being edge 0
// CAPTURE_LEAD is the number of edges from the capture of cmp_out to the decision that uses it.
module phenda_cal_tb #(
    parameter int SEARCH_A_FIRST = 5,
    parameter int SEARCH_B_FIRST = 22,
    parameter int DECISION_STEP = 2,
    parameter int CAPTURE_LEAD = 1,
    parameter int SWAP_RISE = 16,
    parameter int DONE_EDGE = 33
);

    localparam real PERIOD = 5.0;
    localparam real SETTLED = 1.0;
    localparam real DECISION_DELAY = 0.3;
    localparam real LSB_MV = 1.2;
    localparam real WEIGHT_SPREAD = 0.03;
    localparam real COMPARATOR_OFFSET_LSB = 12.9;  // 4 sigma of 2.74 mV, comparator testbench at slow_cold, in LSB of 0.85 mV
    localparam real CROSS_ASYMMETRY_LSB = 0.2;
    localparam real BEYOND_LSB = 15.0;
    localparam real ROUNDING_MV = 1.0e-9;
    localparam int LATE_PS = 4;
    localparam int MID_CODE = 32;
    localparam int TOP_CODE = 63;
    localparam int SEARCH_A_LAST = SEARCH_A_FIRST + 5 * DECISION_STEP;
    localparam int SEARCH_B_LAST = SEARCH_B_FIRST + 5 * DECISION_STEP;
    localparam int DONE_CYCLES = DONE_EDGE + 1;
    localparam int CYCLE_LIMIT = 64;
    localparam int AFTER_DONE_CYCLES = 8;
    localparam int INSIDE_CASES = 400;
    localparam int BEYOND_CASES = 100;
    localparam int EDGE_CASES = 60;
    localparam int LATE_CASES = 400;
    localparam int INTERRUPT_EVERY = 7;
    localparam int PROGRESS_EVERY = 100;
    localparam logic [31:0] SEED = 32'h7068_6e64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out = 1'b0;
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

    // Loop model of the case under test
    real    weight_mv [6];
    real    offset_mv;
    real    trip_straight_mv;
    real    trip_crossed_mv;
    real    lsb_mv;
    real    largest_step_mv;
    real    smallest_step_mv;
    real    nonlinearity_mv;
    real    asymmetry_mv;
    bit     late_mode;

    logic [31:0] state = SEED;
    int          failures = 0;
    int          cases = 0;
    int          case_index;
    string       case_kind;
    int          edges_seen;
    int          late_decisions = 0;
    int          late_taken [2] = '{0, 0};
    int          late_missed [2] = '{0, 0};
    int          case_table = 0;
    string       case_table_path;

    real chosen_offsets_lsb [15] = '{0.0, 0.3, -0.3, 0.5, -0.5, 0.7, -0.7, 12.5, -12.5, 31.5, -32.5,
                                     40.0, -40.0, 60.0, -60.0};
    real chosen_trips_lsb [3] = '{0.0, 2.5, -2.5};

    // Draw from the seeded generator
    function automatic real uniform(real low, real high);
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return low + (high - low) * (state >> 8) / 16777216.0;
    endfunction

    function automatic int pick(int count);
        int value;
        value = $rtoi(uniform(0.0, count));
        return value < count ? value : count - 1;
    endfunction

    function automatic real held_mv(int trim_code);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            sum += weight_mv[bit_index] * (((trim_code >> bit_index) & 1) - ((MID_CODE >> bit_index) & 1));
        return offset_mv + sum;
    endfunction

    // Comparator overdrive, positive when cmp_out is high
    function automatic real overdrive_mv(int trim_code, bit crossed);
        return crossed ? trip_crossed_mv - held_mv(trim_code) : held_mv(trim_code) - trip_straight_mv;
    endfunction

    function automatic int ideal_search(bit crossed);
        int trial_code;
        int trial;
        trial_code = MID_CODE;
        trial = MID_CODE;
        while (trial != 0) begin
            if ((overdrive_mv(trial_code, crossed) > 0.0) == crossed)
                trial_code -= trial;
            trial >>= 1;
            trial_code |= trial;
        end
        return trial_code;
    endfunction

    function automatic int absolute(int value);
        return value < 0 ? -value : value;
    endfunction

    // Set up the DAC and the comparator
    task automatic new_dac(real spread);
        real step;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            weight_mv[bit_index] = -LSB_MV * (1 << bit_index) *
                                   (1.0 + uniform(-spread, spread) / $sqrt(1.0 * (1 << bit_index)));
        offset_mv = 0.0;
        lsb_mv = (held_mv(0) - held_mv(TOP_CODE)) / TOP_CODE;
        largest_step_mv = 0.0;
        smallest_step_mv = 1.0e9;
        nonlinearity_mv = 0.0;
        for (int trim_code = 0; trim_code < TOP_CODE; trim_code++) begin
            step = held_mv(trim_code) - held_mv(trim_code + 1);
            if (step > largest_step_mv) largest_step_mv = step;
            if (step < smallest_step_mv) smallest_step_mv = step;
            if (step - lsb_mv > nonlinearity_mv) nonlinearity_mv = step - lsb_mv;
            if (lsb_mv - step > nonlinearity_mv) nonlinearity_mv = lsb_mv - step;
        end
    endtask

    task automatic new_comparator(real offset_lsb, real asymmetry_lsb);
        trip_straight_mv = (offset_lsb + asymmetry_lsb) * lsb_mv;
        trip_crossed_mv = (-offset_lsb + asymmetry_lsb) * lsb_mv;
        asymmetry_mv = asymmetry_lsb < 0.0 ? -asymmetry_lsb * lsb_mv : asymmetry_lsb * lsb_mv;
    endtask

    // Offsets at code 32 that put the held output at a rail, with a margin for the trip points
    function automatic real margin_mv();
        real trip;
        trip = trip_straight_mv < 0.0 ? -trip_straight_mv : trip_straight_mv;
        if (trip_crossed_mv > trip) trip = trip_crossed_mv;
        if (-trip_crossed_mv > trip) trip = -trip_crossed_mv;
        return trip + lsb_mv;
    endfunction

    function automatic real lowest_inside_mv();
        return -(held_mv(0) - offset_mv) + margin_mv();
    endfunction

    function automatic real highest_inside_mv();
        return -(held_mv(TOP_CODE) - offset_mv) - margin_mv();
    endfunction

    // Fire the comparator in the hold phase
    // In a late case, a decision within one step of the trip point resolves late, so cmp_out settles
    // a few ps before or after the next falling edge, where the logic captures it, to a random value.
    // The step is the smallest of the DAC, so that one late decision moves a search by one code at most.
    // The late value is scheduled without blocking, so the comparator still fires at that edge.
    always @(negedge clk) begin : comparator
        real overdrive;
        bit  decision;
        int  settle_ps;
        int  edge_index;
        if (cmp_en === 1'b1) begin
            overdrive = overdrive_mv(code, swap === 1'b1);
            edge_index = edges_seen;
            if (late_mode && rst_n && overdrive < smallest_step_mv && overdrive > -smallest_step_mv) begin
                decision = pick(2);
                settle_ps = pick(LATE_PS) + 1;
                if (pick(2) == 1) settle_ps = -settle_ps;
                late_decisions++;
                if (edge_index == SEARCH_A_LAST - CAPTURE_LEAD || edge_index == SEARCH_B_LAST - CAPTURE_LEAD) begin
                    if (settle_ps < 0) late_taken[edge_index == SEARCH_B_LAST - CAPTURE_LEAD]++;
                    else late_missed[edge_index == SEARCH_B_LAST - CAPTURE_LEAD]++;
                end
                cmp_out <= #(PERIOD + settle_ps / 1000.0) decision;
            end else begin
                #(DECISION_DELAY) cmp_out = overdrive > 0.0;
            end
        end else if (rst_n) begin
            // Toggle the idle output after done, which the logic must ignore
            #(DECISION_DELAY) cmp_out = pick(2);
        end
    end

    // Report a failed check
    task automatic fail(string what);
        failures++;
        if (case_kind == "coverage")
            $display("FAIL coverage: %s", what);
        else
            $display("FAIL case %0d (%s, offset %.3f mV, trips %.3f and %.3f mV): %s",
                     case_index, case_kind, offset_mv, trip_straight_mv, trip_crossed_mv, what);
    endtask

    task automatic check_outputs(string when, int expected_code, bit expected_swap, bit expected_enable,
                                 bit expected_done, inout bit reported);
        if (reported) return;
        if ((^{code, swap, short_en, cmp_en, done}) === 1'bx) begin
            fail($sformatf("%s: unknown output, code %b swap %b short_en %b cmp_en %b done %b",
                           when, code, swap, short_en, cmp_en, done));
            reported = 1'b1;
        end else if (code !== expected_code[5:0] || swap !== expected_swap || short_en !== expected_enable ||
            cmp_en !== expected_enable || done !== expected_done) begin
            fail($sformatf("%s: code %0d swap %b short_en %b cmp_en %b done %b, expected %0d %b %b %b %b",
                           when, code, swap, short_en, cmp_en, done, expected_code, expected_swap,
                           expected_enable, expected_enable, expected_done));
            reported = 1'b1;
        end
    endtask

    // Run one calibration from reset and check it
    task automatic run_case(string kind, bit late);
        int   ideal_a;
        int   ideal_b;
        int   ideal_code;
        int   search_a;
        int   search_b;
        int   final_code;
        int   done_edge;
        int   edge_index;
        int   code_slack;
        real  residual_mv;
        real  widening_mv;
        bit   in_range;
        bit   beyond_high;
        bit   beyond_low;
        bit   sequence_reported;
        bit   frozen_reported;

        case_index = cases;
        case_kind = kind;
        cases++;
        ideal_a = ideal_search(1'b0);
        ideal_b = ideal_search(1'b1);
        ideal_code = (ideal_a + ideal_b + 1) >> 1;
        in_range = offset_mv > lowest_inside_mv() && offset_mv < highest_inside_mv();
        beyond_high = offset_mv > -(held_mv(TOP_CODE) - offset_mv) + margin_mv();
        beyond_low = offset_mv < -(held_mv(0) - offset_mv) - margin_mv();
        if (smallest_step_mv <= 0.0) fail("the DAC of the case is not monotonic");
        if (case_table != 0)
            $fdisplay(case_table, "%s %.16e %.16e %.16e %.16e %.16e %.16e %.16e %.16e %.16e %0d %0d %0d",
                      kind, offset_mv, trip_straight_mv, trip_crossed_mv, weight_mv[0], weight_mv[1],
                      weight_mv[2], weight_mv[3], weight_mv[4], weight_mv[5], ideal_a, ideal_b, ideal_code);

        // Interrupt a calibration now and then, to reset from the middle of a search
        if (case_index % INTERRUPT_EVERY == INTERRUPT_EVERY - 1) begin
            late_mode = 1'b0;
            @(negedge clk) #(SETTLED) rst_n = 1'b1;
            edges_seen = 0;
            repeat (pick(DONE_EDGE) + 1) @(posedge clk) edges_seen++;
        end

        // Hold reset for two cycles
        @(negedge clk) #(SETTLED) rst_n = 1'b0;
        late_mode = late;
        sequence_reported = 1'b0;
        #(SETTLED / 2) check_outputs("in reset", MID_CODE, 1'b0, 1'b1, 1'b0, sequence_reported);
        repeat (2) @(posedge clk) #(SETTLED) check_outputs("in reset", MID_CODE, 1'b0, 1'b1, 1'b0,
                                                         sequence_reported);

        // Release reset in the hold phase and follow each rising edge
        @(negedge clk) #(SETTLED) rst_n = 1'b1;
        edges_seen = 0;
        #(SETTLED / 2) check_outputs("after release", MID_CODE, 1'b0, 1'b1, 1'b0, sequence_reported);
        done_edge = -1;
        search_a = -1;
        search_b = -1;
        final_code = -1;
        frozen_reported = 1'b0;
        edge_index = 0;
        while (edge_index < CYCLE_LIMIT && (done_edge < 0 || edge_index <= done_edge + AFTER_DONE_CYCLES)) begin
            @(posedge clk) edges_seen++;
            #(SETTLED);
            if (edge_index == SEARCH_A_LAST) search_a = code;
            if (edge_index == SEARCH_B_LAST) search_b = code;
            if (done === 1'b1 && done_edge < 0) begin
                done_edge = edge_index;
                final_code = code;
            end
            if (edge_index <= DONE_EDGE) begin
                check_outputs($sformatf("after edge %0d", edge_index),
                              (edge_index < SEARCH_A_FIRST || (edge_index >= SWAP_RISE && edge_index < SEARCH_B_FIRST)) ?
                                  MID_CODE : code,
                              edge_index >= SWAP_RISE && edge_index < DONE_EDGE, edge_index < DONE_EDGE,
                              edge_index == DONE_EDGE, sequence_reported);
            end else if (done_edge >= 0) begin
                check_outputs($sformatf("%0d cycles after done", edge_index - done_edge),
                              final_code, 1'b0, 1'b0, 1'b1, frozen_reported);
            end
            edge_index++;
        end

        // Check the cycle count and the codes
        if (done_edge < 0) begin
            fail($sformatf("done did not rise within %0d cycles", CYCLE_LIMIT));
            return;
        end
        if (done_edge + 1 != DONE_CYCLES)
            fail($sformatf("done rose after %0d cycles, expected %0d", done_edge + 1, DONE_CYCLES));
        code_slack = late ? 1 : 0;
        if (absolute(search_a - ideal_a) > code_slack)
            fail($sformatf("search A ended at %0d, ideal %0d", search_a, ideal_a));
        if (absolute(search_b - ideal_b) > code_slack)
            fail($sformatf("search B ended at %0d, ideal %0d", search_b, ideal_b));
        if (absolute(final_code - ideal_code) > code_slack) begin
            if ((final_code == 0 || final_code == TOP_CODE) && ideal_code > 1 && ideal_code < TOP_CODE - 1)
                fail($sformatf("torn code %0d, ideal %0d from searches %0d and %0d",
                               final_code, ideal_code, ideal_a, ideal_b));
            else
                fail($sformatf("final code %0d, ideal %0d from searches %0d and %0d",
                               final_code, ideal_code, ideal_a, ideal_b));
        end

        // Check the residual inside the trim range and the rail beyond it
        // The bound of -0.5 to +1 LSB holds for a linear DAC, so it is widened by the largest step
        // error of the case's DAC and by the asymmetry of its trip points.
        if (in_range) begin
            residual_mv = held_mv(final_code);
            widening_mv = nonlinearity_mv + asymmetry_mv + (late ? largest_step_mv : 0.0);
            widening_mv += ROUNDING_MV;
            if (residual_mv < -0.5 * lsb_mv - widening_mv || residual_mv > lsb_mv + widening_mv)
                fail($sformatf("residual %.3f mV at code %0d, bound %.3f to %.3f mV", residual_mv, final_code,
                               -0.5 * lsb_mv - widening_mv, lsb_mv + widening_mv));
        end
        if (beyond_high && final_code != TOP_CODE)
            fail($sformatf("code %0d beyond the top of the trim range, expected %0d", final_code, TOP_CODE));
        if (beyond_low && final_code != 0)
            fail($sformatf("code %0d beyond the bottom of the trim range, expected 0", final_code));

        if (cases % PROGRESS_EVERY == 0)
            $display("%0d cases run, %0d failures so far", cases, failures);
    endtask

    // Cases
    initial begin : cases_run
        real low;
        real high;

        edges_seen = 0;
        late_mode = 1'b0;
        $display("phenda_cal testbench, seed %h", SEED);
        if ($value$plusargs("case_table=%s", case_table_path)) begin
            case_table = $fopen(case_table_path, "w");
            if (case_table == 0) $fatal(1, "cannot write %s", case_table_path);
        end

        // Ideal DAC, chosen offsets
        $display("ideal DAC, chosen offsets");
        foreach (chosen_trips_lsb[trip]) begin
            foreach (chosen_offsets_lsb[offset]) begin
                new_dac(0.0);
                new_comparator(chosen_trips_lsb[trip], 0.0);
                offset_mv = chosen_offsets_lsb[offset] * lsb_mv;
                run_case("chosen", 1'b0);
            end
        end

        // Seeded DAC and comparator, offsets inside the trim range
        $display("seeded offsets inside the trim range");
        repeat (INSIDE_CASES) begin
            new_dac(WEIGHT_SPREAD);
            new_comparator(uniform(-COMPARATOR_OFFSET_LSB, COMPARATOR_OFFSET_LSB),
                           uniform(-CROSS_ASYMMETRY_LSB, CROSS_ASYMMETRY_LSB));
            offset_mv = uniform(lowest_inside_mv(), highest_inside_mv());
            run_case("inside", 1'b0);
        end

        // Offsets beyond the range on both sides
        $display("seeded offsets beyond the trim range");
        repeat (BEYOND_CASES) begin
            new_dac(WEIGHT_SPREAD);
            new_comparator(uniform(-COMPARATOR_OFFSET_LSB, COMPARATOR_OFFSET_LSB),
                           uniform(-CROSS_ASYMMETRY_LSB, CROSS_ASYMMETRY_LSB));
            if (pick(2) == 1)
                offset_mv = highest_inside_mv() + 2.0 * margin_mv() + uniform(0.0, BEYOND_LSB) * lsb_mv;
            else
                offset_mv = lowest_inside_mv() - 2.0 * margin_mv() - uniform(0.0, BEYOND_LSB) * lsb_mv;
            run_case("beyond", 1'b0);
        end

        // Offsets near the ends of the range, where one search can reach a rail
        $display("seeded offsets at the ends of the trim range");
        repeat (EDGE_CASES) begin
            new_dac(WEIGHT_SPREAD);
            new_comparator(uniform(-COMPARATOR_OFFSET_LSB, COMPARATOR_OFFSET_LSB),
                           uniform(-CROSS_ASYMMETRY_LSB, CROSS_ASYMMETRY_LSB));
            if (pick(2) == 1) begin
                low = highest_inside_mv();
                high = low + 2.0 * margin_mv();
            end else begin
                high = lowest_inside_mv();
                low = high - 2.0 * margin_mv();
            end
            offset_mv = uniform(low, high);
            run_case("edge", 1'b0);
        end

        // Decisions that settle inside the setup window
        $display("seeded offsets with late decisions");
        repeat (LATE_CASES) begin
            new_dac(WEIGHT_SPREAD);
            new_comparator(uniform(-COMPARATOR_OFFSET_LSB, COMPARATOR_OFFSET_LSB),
                           uniform(-CROSS_ASYMMETRY_LSB, CROSS_ASYMMETRY_LSB));
            offset_mv = uniform(lowest_inside_mv(), highest_inside_mv());
            run_case("late", 1'b1);
        end

        // Check that late decisions reached the last edge of each search both ways
        case_kind = "coverage";
        $display("%0d late decisions, at the last edge of search A %0d taken and %0d missed, of search B %0d and %0d",
                 late_decisions, late_taken[0], late_missed[0], late_taken[1], late_missed[1]);
        if (late_taken[0] == 0 || late_missed[0] == 0 || late_taken[1] == 0 || late_missed[1] == 0)
            fail("late decisions did not reach the last edge of both searches, taken and missed");

        if (case_table != 0) $fclose(case_table);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
