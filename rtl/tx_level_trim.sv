// Level trim loop
`timescale 1ps / 1ps

module tx_level_trim #(
    parameter int WAIT_CODE       = 16,
    parameter int WAIT_COMPARATOR = 2
) (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       step,
    input  logic       restart,
    input  logic       start,
    input  logic       run,
    input  logic       decision,
    output logic [4:0] code_msb,
    output logic [4:0] code_lsb,
    output logic [1:0] symbol,
    output logic       sel,
    output logic       neg,
    output logic       swap,
    output logic       comp_clk,
    output logic       done,
    output logic       range_error
);

    localparam int WAIT_DRIVER = (WAIT_CODE > WAIT_COMPARATOR) ? WAIT_CODE : WAIT_COMPARATOR;
    localparam int TIMER_BITS  = $clog2(WAIT_DRIVER + 4);
    localparam logic [TIMER_BITS-1:0] CLOCK_TIME = TIMER_BITS'(3);

    localparam logic [1:0] COMMON_SEARCH = 2'd0;

    // Trial state
    logic                  busy;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            phase;
    logic [1:0]            search;
    logic [4:0]            value;

    // Search state
    logic [2:0] bit_index;
    logic [4:0] result;
    logic       rail_trial;
    logic       first_trial;
    logic       first_high;
    logic [2:0] moves;
    logic [6:0] trip_sum;

    // Codes found so far
    logic [4:0]        common_code;
    logic [4:0]        lsb_code;
    logic signed [5:0] difference;

    // Next trial and search results
    logic              outer;
    logic              above;
    logic              high;
    logic              high_held;
    logic              launch;
    logic              out_of_range;
    logic              finished;
    logic [1:0]        next_phase;
    logic [1:0]        next_search;
    logic [4:0]        next_value;
    logic [2:0]        next_bit_index;
    logic [4:0]        next_result;
    logic              next_rail_trial;
    logic              next_first_trial;
    logic              next_first_high;
    logic [2:0]        next_moves;
    logic [6:0]        next_trip_sum;
    logic [4:0]        next_common_code;
    logic [4:0]        next_lsb_code;
    logic signed [5:0] next_difference;

    // Controls of the next trial
    logic                  next_outer;
    logic [1:0]            next_symbol;
    logic [4:0]            next_msb;
    logic [4:0]            next_lsb;
    logic [TIMER_BITS-1:0] next_timer;

    // Both outcomes of the next trial
    localparam int TRIAL_BITS = 62 + TIMER_BITS;
    logic [TRIAL_BITS-1:0] candidate_low;
    logic [TRIAL_BITS-1:0] candidate_high;

    // Read the decision as "level larger than its tap in magnitude". Swap high
    // inverts the comparator, and with neg set it compares against -Vtap.
    assign outer = !phase[0];
    assign above = decision ^ swap ^ neg;

    // A higher common code raises every level, a higher LSB code lowers the inner ones
    assign high = outer ? above : !above;

    // Work out the next trial for either decision
    for (genvar outcome = 0; outcome < 2; outcome++) begin : trial
        localparam logic HIGH = outcome[0];

        logic                  launch_if;
        logic                  out_of_range_if;
        logic                  finished_if;
        logic [1:0]            phase_if;
        logic [1:0]            search_if;
        logic [4:0]            value_if;
        logic [2:0]            bit_index_if;
        logic [4:0]            result_if;
        logic                  rail_trial_if;
        logic                  first_trial_if;
        logic                  first_high_if;
        logic [2:0]            moves_if;
        logic [6:0]            trip_sum_if;
        logic [4:0]            common_code_if;
        logic [4:0]            lsb_code_if;
        logic signed [5:0]     difference_if;
        logic                  outer_if;
        logic [1:0]            symbol_if;
        logic [4:0]            msb_if;
        logic [4:0]            lsb_if;
        logic [TIMER_BITS-1:0] timer_if;
        logic [TRIAL_BITS-1:0] trial_now;

        tx_level_trim_trial #(
            .WAIT_CODE       (WAIT_CODE),
            .WAIT_COMPARATOR (WAIT_COMPARATOR),
            .TIMER_BITS      (TIMER_BITS)
        ) step_search (
            .high             (HIGH),
            .phase            (phase),
            .search           (search),
            .value            (value),
            .bit_index        (bit_index),
            .result           (result),
            .rail_trial       (rail_trial),
            .first_trial      (first_trial),
            .first_high       (first_high),
            .moves            (moves),
            .trip_sum         (trip_sum),
            .common_code      (common_code),
            .lsb_code         (lsb_code),
            .difference       (difference),
            .symbol           (symbol),
            .code_msb         (code_msb),
            .code_lsb         (code_lsb),
            .launch           (launch_if),
            .out_of_range     (out_of_range_if),
            .finished         (finished_if),
            .next_phase       (phase_if),
            .next_search      (search_if),
            .next_value       (value_if),
            .next_bit_index   (bit_index_if),
            .next_result      (result_if),
            .next_rail_trial  (rail_trial_if),
            .next_first_trial (first_trial_if),
            .next_first_high  (first_high_if),
            .next_moves       (moves_if),
            .next_trip_sum    (trip_sum_if),
            .next_common_code (common_code_if),
            .next_lsb_code    (lsb_code_if),
            .next_difference  (difference_if),
            .next_outer       (outer_if),
            .next_symbol      (symbol_if),
            .next_msb         (msb_if),
            .next_lsb         (lsb_if),
            .next_timer       (timer_if)
        );

        assign trial_now = {launch_if, out_of_range_if, finished_if, phase_if, search_if, value_if,
                           bit_index_if, result_if, rail_trial_if, first_trial_if, first_high_if,
                           moves_if, trip_sum_if, common_code_if, lsb_code_if, difference_if,
                           outer_if, symbol_if, msb_if, lsb_if, timer_if};
    end

    // Hold both outcomes in registers
    // The search state and the codes change only when a decision is taken or a
    // search starts, and the next decision reads the candidates at least eight
    // ck250 cycles later, so the flow times the paths from the level trim's
    // registers into the candidates over four cycles (flow/tx_logic.sdc). Only
    // the choice by the decision itself is timed in one.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            candidate_low  <= '0;
            candidate_high <= '0;
        end else begin
            candidate_low  <= trial[0].trial_now;
            candidate_high <= trial[1].trial_now;
        end
    end

    // Hold the decision for the choice
    // The comparator is clocked three steps before its decision is taken, and
    // its synchronised decision is still for at least two ck250 cycles before
    // that step, so the decision is registered on every edge and the choice
    // reads the register rather than the synchroniser and its swap logic.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            high_held <= 1'b0;
        else
            high_held <= high;
    end

    assign {launch, out_of_range, finished, next_phase, next_search, next_value,
            next_bit_index, next_result, next_rail_trial, next_first_trial, next_first_high,
            next_moves, next_trip_sum, next_common_code, next_lsb_code, next_difference,
            next_outer, next_symbol, next_msb, next_lsb, next_timer} = high_held ? candidate_high : candidate_low;

    // Comparator controls of the next trial
    // Icarus takes no constant bit select inside an always block.
    logic next_neg;
    logic next_swap;

    assign next_neg  = next_search[1];
    assign next_swap = next_search[0];

    // Next values
    logic [4:0]            code_msb_on_step;
    logic [4:0]            code_lsb_on_step;
    logic [1:0]            symbol_on_step;
    logic                  sel_on_step;
    logic                  neg_on_step;
    logic                  swap_on_step;
    logic                  comp_clk_on_step;
    logic                  done_on_step;
    logic                  range_error_on_step;
    logic                  busy_on_step;
    logic [TIMER_BITS-1:0] timer_on_step;
    logic [1:0]            phase_on_step;
    logic [1:0]            search_on_step;
    logic [4:0]            value_on_step;
    logic [2:0]            bit_index_on_step;
    logic [4:0]            result_on_step;
    logic                  rail_trial_on_step;
    logic                  first_trial_on_step;
    logic                  first_high_on_step;
    logic [2:0]            moves_on_step;
    logic [6:0]            trip_sum_on_step;
    logic [4:0]            common_code_on_step;
    logic [4:0]            lsb_code_on_step;
    logic signed [5:0]     difference_on_step;

    // Next values, loaded on a step
    // The step enable is applied last, so that it reaches each register through
    // one multiplexer rather than through the next-value logic.
    always_comb begin
        code_msb_on_step    = code_msb;
        code_lsb_on_step    = code_lsb;
        symbol_on_step      = symbol;
        sel_on_step         = sel;
        neg_on_step         = neg;
        swap_on_step        = swap;
        comp_clk_on_step    = comp_clk;
        done_on_step        = done;
        range_error_on_step = range_error;
        busy_on_step        = busy;
        timer_on_step       = timer;
        phase_on_step       = phase;
        search_on_step      = search;
        value_on_step       = value;
        bit_index_on_step   = bit_index;
        result_on_step      = result;
        rail_trial_on_step  = rail_trial;
        first_trial_on_step = first_trial;
        first_high_on_step  = first_high;
        moves_on_step       = moves;
        trip_sum_on_step    = trip_sum;
        common_code_on_step = common_code;
        lsb_code_on_step    = lsb_code;
        difference_on_step  = difference;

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
            busy_on_step        = 1'b0;
            timer_on_step       = '0;

        // Start on the positive outer level at mid-code. The codes and symbol
        // still hold their restart values, so only the comparator controls change.
        end else if (start) begin
            done_on_step        = 1'b0;
            range_error_on_step = 1'b0;
            busy_on_step        = 1'b1;
            phase_on_step       = COMMON_SEARCH;
            search_on_step      = 2'd0;
            value_on_step       = 5'd16;
            bit_index_on_step   = 3'd4;
            result_on_step      = 5'd0;
            rail_trial_on_step  = 1'b0;
            first_trial_on_step = 1'b1;
            moves_on_step       = 3'd0;
            trip_sum_on_step    = 7'd0;
            difference_on_step  = 6'sd0;
            code_msb_on_step    = 5'd16;
            code_lsb_on_step    = 5'd16;
            symbol_on_step      = 2'd3;
            sel_on_step         = 1'b0;
            neg_on_step         = 1'b0;
            swap_on_step        = 1'b0;
            timer_on_step       = TIMER_BITS'(WAIT_COMPARATOR + 2);

        end else if (!run) begin
            busy_on_step = 1'b0;

        // Wait, then clock the comparator for one word clock
        end else if (busy && timer != 0) begin
            timer_on_step    = timer - 1'b1;
            comp_clk_on_step = (timer == CLOCK_TIME);

        // Take the decision and set up the next trial
        end else if (busy) begin
            phase_on_step       = next_phase;
            search_on_step      = next_search;
            value_on_step       = next_value;
            bit_index_on_step   = next_bit_index;
            result_on_step      = next_result;
            rail_trial_on_step  = next_rail_trial;
            first_trial_on_step = next_first_trial;
            first_high_on_step  = next_first_high;
            moves_on_step       = next_moves;
            trip_sum_on_step    = next_trip_sum;
            common_code_on_step = next_common_code;
            lsb_code_on_step    = next_lsb_code;
            difference_on_step  = next_difference;

            if (out_of_range) begin
                busy_on_step        = 1'b0;
                range_error_on_step = 1'b1;
            end else if (finished) begin
                busy_on_step     = 1'b0;
                done_on_step     = 1'b1;
                code_msb_on_step = next_common_code;
                code_lsb_on_step = next_lsb_code;
            end else if (launch) begin
                code_msb_on_step = next_msb;
                code_lsb_on_step = next_lsb;
                symbol_on_step   = next_symbol;
                sel_on_step      = !next_outer;
                neg_on_step      = next_neg;
                swap_on_step     = next_swap;
                timer_on_step    = next_timer;
            end
        end
    end

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            code_msb    <= 5'd16;
            code_lsb    <= 5'd16;
            symbol      <= 2'd3;
            sel         <= 1'b0;
            neg         <= 1'b0;
            swap        <= 1'b0;
            comp_clk    <= 1'b0;
            done        <= 1'b0;
            range_error <= 1'b0;
            busy        <= 1'b0;
            timer       <= '0;
            phase       <= COMMON_SEARCH;
            search      <= 2'd0;
            value       <= 5'd16;
            bit_index   <= 3'd4;
            result      <= 5'd0;
            rail_trial  <= 1'b0;
            first_trial <= 1'b1;
            first_high  <= 1'b0;
            moves       <= 3'd0;
            trip_sum    <= 7'd0;
            common_code <= 5'd16;
            lsb_code    <= 5'd16;
            difference  <= 6'sd0;
        end else if (step) begin
            code_msb    <= code_msb_on_step;
            code_lsb    <= code_lsb_on_step;
            symbol      <= symbol_on_step;
            sel         <= sel_on_step;
            neg         <= neg_on_step;
            swap        <= swap_on_step;
            comp_clk    <= comp_clk_on_step;
            done        <= done_on_step;
            range_error <= range_error_on_step;
            busy        <= busy_on_step;
            timer       <= timer_on_step;
            phase       <= phase_on_step;
            search      <= search_on_step;
            value       <= value_on_step;
            bit_index   <= bit_index_on_step;
            result      <= result_on_step;
            rail_trial  <= rail_trial_on_step;
            first_trial <= first_trial_on_step;
            first_high  <= first_high_on_step;
            moves       <= moves_on_step;
            trip_sum    <= trip_sum_on_step;
            common_code <= common_code_on_step;
            lsb_code    <= lsb_code_on_step;
            difference  <= difference_on_step;
        end
    end

endmodule
