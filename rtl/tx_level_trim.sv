// Level trim loop
`timescale 1ps / 1ps

module tx_level_trim #(
    parameter int WAIT_CODE       = 10,
    parameter int WAIT_COMPARATOR = 2,
    parameter int PULL_STEPS      = 8,
    parameter int SWAP_LIMIT      = 12
) (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       step,
    input  logic       restart,
    input  logic       start,
    input  logic       run,
    input  logic       decision,
    input  logic [4:0] calibrated,
    output logic [4:0] code_msb,
    output logic [4:0] code_lsb,
    output logic [1:0] symbol,
    output logic       sel,
    output logic       neg,
    output logic       swap,
    output logic [4:0] comparator,
    output logic       comp_clk,
    output logic       done,
    output logic       range_error,
    output logic       swap_error
);

    localparam int WAIT_DRIVER = (WAIT_CODE > WAIT_COMPARATOR) ? WAIT_CODE : WAIT_COMPARATOR;
    localparam int TIMER_BITS  = $clog2(WAIT_DRIVER + 4);
    localparam logic [TIMER_BITS-1:0] CLOCK_TIME = TIMER_BITS'(3);

    localparam logic [1:0] COMMON_SEARCH = 2'd0;
    localparam logic [1:0] INNER_SEARCH  = 2'd1;

    // Trial state
    logic                  busy;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            phase;
    logic [1:0]            search;
    logic [4:0]            value;

    // Search state
    logic [2:0]        bit_index;
    logic [4:0]        result;
    logic              rail_trial;
    logic signed [5:0] first_trip;
    logic [6:0]        trip_sum;
    logic [6:0]        inner_sum;
    logic [4:0]        common_code;
    logic [3:0]        pulled;
    logic [3:0]        pull_up;

    // Decision and the registers it leads to
    logic              decision_held;
    logic              outer;
    logic              above;
    logic              high;

    // Both outcomes of the next trial, as the registers will hold them
    localparam int TRIAL_BITS = 75 + TIMER_BITS;
    logic [TRIAL_BITS-1:0] candidate_low;
    logic [TRIAL_BITS-1:0] candidate_high;
    logic [TRIAL_BITS-1:0] decided;

    // Hold the synchronised decision
    // It is taken on every step, straight from the synchroniser, and read on
    // the next step, so the flow times only this register in one cycle from
    // the synchroniser and the search's own logic over two.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            decision_held <= 1'b0;
        else if (step)
            decision_held <= decision;
    end

    // Read the decision as "level larger than its tap in magnitude". Swap high
    // inverts the comparator, and with neg set it compares against -Vtap.
    assign outer = phase != INNER_SEARCH;
    assign above = decision_held ^ swap ^ neg;

    // A higher common code raises every level, a higher LSB code lowers the inner ones
    assign high = outer ? above : !above;

    // Work out the next trial for either decision
    for (genvar outcome = 0; outcome < 2; outcome++) begin : trial
        localparam logic HIGH = outcome[0];

        logic                  launch_if;
        logic                  out_of_range_if;
        logic                  swap_error_if;
        logic                  finished_if;
        logic [1:0]            phase_if;
        logic [1:0]            search_if;
        logic [4:0]            value_if;
        logic [2:0]            bit_index_if;
        logic [4:0]            result_if;
        logic                  rail_trial_if;
        logic signed [5:0]     first_trip_if;
        logic [6:0]            trip_sum_if;
        logic [6:0]            inner_sum_if;
        logic [4:0]            common_code_if;
        logic [4:0]            lsb_code_if;
        logic [3:0]            pulled_if;
        logic [3:0]            pull_up_if;
        logic                  outer_if;
        logic [1:0]            symbol_if;
        logic [4:0]            msb_if;
        logic [4:0]            lsb_if;
        logic [4:0]            comparator_if;
        logic [TIMER_BITS-1:0] timer_if;
        logic                  neg_if;
        logic                  swap_if;
        logic [4:0]            code_msb_after;
        logic [4:0]            code_lsb_after;
        logic [1:0]            symbol_after;
        logic                  sel_after;
        logic                  neg_after;
        logic                  swap_after;
        logic [4:0]            comparator_after;
        logic                  done_after;
        logic                  range_error_after;
        logic                  swap_error_after;
        logic                  busy_after;
        logic [TIMER_BITS-1:0] timer_after;
        logic [TRIAL_BITS-1:0] trial_now;

        tx_level_trim_trial #(
            .WAIT_CODE       (WAIT_CODE),
            .WAIT_COMPARATOR (WAIT_COMPARATOR),
            .TIMER_BITS      (TIMER_BITS),
            .PULL_STEPS      (PULL_STEPS),
            .SWAP_LIMIT      (SWAP_LIMIT)
        ) step_search (
            .high             (HIGH),
            .phase            (phase),
            .search           (search),
            .value            (value),
            .bit_index        (bit_index),
            .result           (result),
            .rail_trial       (rail_trial),
            .first_trip       (first_trip),
            .trip_sum         (trip_sum),
            .inner_sum        (inner_sum),
            .common_code      (common_code),
            .pulled           (pulled),
            .pull_up          (pull_up),
            .calibrated       (calibrated),
            .symbol           (symbol),
            .code_msb         (code_msb),
            .code_lsb         (code_lsb),
            .launch           (launch_if),
            .out_of_range     (out_of_range_if),
            .swap_error       (swap_error_if),
            .finished         (finished_if),
            .next_phase       (phase_if),
            .next_search      (search_if),
            .next_value       (value_if),
            .next_bit_index   (bit_index_if),
            .next_result      (result_if),
            .next_rail_trial  (rail_trial_if),
            .next_first_trip  (first_trip_if),
            .next_trip_sum    (trip_sum_if),
            .next_inner_sum   (inner_sum_if),
            .next_common_code (common_code_if),
            .next_lsb_code    (lsb_code_if),
            .next_pulled      (pulled_if),
            .next_pull_up     (pull_up_if),
            .next_outer       (outer_if),
            .next_symbol      (symbol_if),
            .next_msb         (msb_if),
            .next_lsb         (lsb_if),
            .next_comparator  (comparator_if),
            .next_timer       (timer_if)
        );

        // Resolve the outcome's priority before the candidate register, so
        // that the held decision only selects between two finished words. A
        // decision is taken with busy set and the timer at zero.
        assign neg_if  = search_if[1];
        assign swap_if = search_if[0];

        always_comb begin
            code_msb_after    = code_msb;
            code_lsb_after    = code_lsb;
            symbol_after      = symbol;
            sel_after         = sel;
            neg_after         = neg;
            swap_after        = swap;
            comparator_after  = comparator;
            done_after        = done;
            range_error_after = range_error;
            swap_error_after  = swap_error;
            busy_after        = 1'b1;
            timer_after       = '0;

            if (swap_error_if) begin
                busy_after       = 1'b0;
                swap_error_after = 1'b1;
            end else if (out_of_range_if) begin
                busy_after        = 1'b0;
                range_error_after = 1'b1;
            end else if (finished_if) begin
                busy_after       = 1'b0;
                done_after       = 1'b1;
                code_msb_after   = common_code_if;
                code_lsb_after   = lsb_code_if;
                comparator_after = calibrated;
            end else if (launch_if) begin
                code_msb_after   = msb_if;
                code_lsb_after   = lsb_if;
                symbol_after     = symbol_if;
                sel_after        = !outer_if;
                neg_after        = neg_if;
                swap_after       = swap_if;
                comparator_after = comparator_if;
                timer_after      = timer_if;
            end
        end

        assign trial_now = {code_msb_after, code_lsb_after, symbol_after, sel_after, neg_after, swap_after,
                            comparator_after, done_after, range_error_after, swap_error_after, busy_after,
                            timer_after, phase_if, search_if, value_if, bit_index_if, result_if, rail_trial_if,
                            first_trip_if, trip_sum_if, inner_sum_if, common_code_if, pulled_if, pull_up_if};
    end

    // Hold both outcomes in registers
    // The search state and the codes change only when a decision is taken or a
    // search starts, and the next decision reads the candidates at least eight
    // ck250 cycles later, so the flow times the paths from the level trim's
    // registers into the candidates over four cycles (flow/tx_logic.sdc). From
    // the candidates the decision only selects, in one cycle.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            candidate_low  <= '0;
            candidate_high <= '0;
        end else begin
            candidate_low  <= trial[0].trial_now;
            candidate_high <= trial[1].trial_now;
        end
    end

    assign decided = high ? candidate_high : candidate_low;

    // Next values
    logic [4:0]            code_msb_on_step;
    logic [4:0]            code_lsb_on_step;
    logic [1:0]            symbol_on_step;
    logic                  sel_on_step;
    logic                  neg_on_step;
    logic                  swap_on_step;
    logic [4:0]            comparator_on_step;
    logic                  comp_clk_on_step;
    logic                  done_on_step;
    logic                  range_error_on_step;
    logic                  swap_error_on_step;
    logic                  busy_on_step;
    logic [TIMER_BITS-1:0] timer_on_step;
    logic [1:0]            phase_on_step;
    logic [1:0]            search_on_step;
    logic [4:0]            value_on_step;
    logic [2:0]            bit_index_on_step;
    logic [4:0]            result_on_step;
    logic                  rail_trial_on_step;
    logic signed [5:0]     first_trip_on_step;
    logic [6:0]            trip_sum_on_step;
    logic [6:0]            inner_sum_on_step;
    logic [4:0]            common_code_on_step;
    logic [3:0]            pulled_on_step;
    logic [3:0]            pull_up_on_step;

    always_comb begin
        code_msb_on_step    = code_msb;
        code_lsb_on_step    = code_lsb;
        symbol_on_step      = symbol;
        sel_on_step         = sel;
        neg_on_step         = neg;
        swap_on_step        = swap;
        comparator_on_step  = comparator;
        comp_clk_on_step    = comp_clk;
        done_on_step        = done;
        range_error_on_step = range_error;
        swap_error_on_step  = swap_error;
        busy_on_step        = busy;
        timer_on_step       = timer;
        phase_on_step       = phase;
        search_on_step      = search;
        value_on_step       = value;
        bit_index_on_step   = bit_index;
        result_on_step      = result;
        rail_trial_on_step  = rail_trial;
        first_trip_on_step  = first_trip;
        trip_sum_on_step    = trip_sum;
        inner_sum_on_step   = inner_sum;
        common_code_on_step = common_code;
        pulled_on_step      = pulled;
        pull_up_on_step     = pull_up;

        comp_clk_on_step = 1'b0;

        if (restart) begin
            code_msb_on_step    = 5'd16;
            code_lsb_on_step    = 5'd16;
            symbol_on_step      = 2'd3;
            sel_on_step         = 1'b0;
            neg_on_step         = 1'b0;
            swap_on_step        = 1'b0;
            done_on_step        = 1'b0;
            range_error_on_step = 1'b0;
            swap_error_on_step  = 1'b0;
            busy_on_step        = 1'b0;
            timer_on_step       = '0;

        // Start on the positive outer level at mid-code. The codes and symbol
        // still hold their restart values, so only the comparator controls change.
        end else if (start) begin
            done_on_step        = 1'b0;
            range_error_on_step = 1'b0;
            swap_error_on_step  = 1'b0;
            busy_on_step        = 1'b1;
            phase_on_step       = COMMON_SEARCH;
            search_on_step      = 2'd0;
            value_on_step       = 5'd16;
            bit_index_on_step   = 3'd4;
            result_on_step      = 5'd0;
            rail_trial_on_step  = 1'b0;
            first_trip_on_step  = 6'sd0;
            trip_sum_on_step    = 7'd0;
            inner_sum_on_step   = 7'd0;
            pulled_on_step      = 4'd0;
            pull_up_on_step     = 4'd0;
            code_msb_on_step    = 5'd16;
            code_lsb_on_step    = 5'd16;
            symbol_on_step      = 2'd3;
            sel_on_step         = 1'b0;
            neg_on_step         = 1'b0;
            swap_on_step        = 1'b0;
            comparator_on_step  = calibrated;
            timer_on_step       = TIMER_BITS'(WAIT_COMPARATOR + 2);

        end else if (!run) begin
            busy_on_step = 1'b0;

        // Wait, then clock the comparator for one word clock
        end else if (busy && timer != 0) begin
            timer_on_step    = timer - 1'b1;
            comp_clk_on_step = (timer == CLOCK_TIME);

        // Take the decision and set up the next trial
        end else if (busy) begin
            {code_msb_on_step, code_lsb_on_step, symbol_on_step, sel_on_step, neg_on_step, swap_on_step,
             comparator_on_step, done_on_step, range_error_on_step, swap_error_on_step, busy_on_step,
             timer_on_step, phase_on_step, search_on_step, value_on_step, bit_index_on_step, result_on_step,
             rail_trial_on_step, first_trip_on_step, trip_sum_on_step, inner_sum_on_step, common_code_on_step,
             pulled_on_step, pull_up_on_step} = decided;
        end
    end

    // Load on a step
    localparam int LOAD_BITS = 5 + 5 + 2 + 1 + 1 + 1 + 5 + 1 + 1 + 1 + 1 + 1 + TIMER_BITS + 2 + 2 + 5 + 3 + 5 + 1
                             + 6 + 7 + 7 + 5 + 4 + 4;
    logic [LOAD_BITS-1:0] load;

    tx_step_load #(
        .WIDTH (LOAD_BITS)
    ) load_on_step (
        .step    (step),
        .present ({code_msb, code_lsb, symbol, sel, neg, swap, comparator, comp_clk, done, range_error, swap_error, busy, timer,
                   phase, search, value, bit_index, result, rail_trial, first_trip, trip_sum, inner_sum,
                   common_code, pulled, pull_up}),
        .next    ({code_msb_on_step, code_lsb_on_step, symbol_on_step, sel_on_step, neg_on_step, swap_on_step,
                   comparator_on_step, comp_clk_on_step, done_on_step, range_error_on_step,
                   swap_error_on_step, busy_on_step, timer_on_step, phase_on_step, search_on_step,
                   value_on_step, bit_index_on_step, result_on_step, rail_trial_on_step, first_trip_on_step,
                   trip_sum_on_step, inner_sum_on_step, common_code_on_step, pulled_on_step, pull_up_on_step}),
        .load    (load)
    );

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            code_msb    <= 5'd16;
            code_lsb    <= 5'd16;
            symbol      <= 2'd3;
            sel         <= 1'b0;
            neg         <= 1'b0;
            swap        <= 1'b0;
            comparator  <= 5'd16;
            comp_clk    <= 1'b0;
            done        <= 1'b0;
            range_error <= 1'b0;
            swap_error  <= 1'b0;
            busy        <= 1'b0;
            timer       <= '0;
            phase       <= COMMON_SEARCH;
            search      <= 2'd0;
            value       <= 5'd16;
            bit_index   <= 3'd4;
            result      <= 5'd0;
            rail_trial  <= 1'b0;
            first_trip  <= 6'sd0;
            trip_sum    <= 7'd0;
            inner_sum   <= 7'd0;
            common_code <= 5'd16;
            pulled      <= 4'd0;
            pull_up     <= 4'd0;
        end else begin
            {code_msb, code_lsb, symbol, sel, neg, swap, comparator, comp_clk, done, range_error, swap_error, busy, timer,
             phase, search, value, bit_index, result, rail_trial, first_trip, trip_sum, inner_sum,
             common_code, pulled, pull_up} <= load;
        end
    end

endmodule
