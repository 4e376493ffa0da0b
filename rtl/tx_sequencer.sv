// Wake-up and training sequencer
`timescale 1ps / 1ps

module tx_sequencer #(
    parameter int WAIT_CODE       = 10,
    parameter int WAIT_COMPARATOR = 2,
    parameter int WAIT_SETTLE     = 32,
    parameter int WAIT_WAKE       = 25
) (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       step,
    input  logic       link,
    input  logic       held_valid,
    input  logic       held_lost,
    input  logic       cal_done,
    input  logic       cal_out_of_range,
    input  logic       trim_done,
    input  logic       trim_range_error,
    input  logic       trim_swap_error,
    output logic [3:0] state,
    output logic       restart,
    output logic       start_cal,
    output logic       start_trim,
    output logic       store,
    output logic       clear_valid,
    output logic       driver_on,
    output logic       comparator_on,
    output logic       short_inputs,
    output logic       calibrating,
    output logic       trimming,
    output logic       held_codes,
    output logic       trained,
    output logic       cal_timeout,
    output logic       trim_timeout,
    output logic       range_error,
    output logic       swap_error
);

    localparam logic [3:0] OFF        = 4'd0;
    localparam logic [3:0] SETTLE     = 4'd1;
    localparam logic [3:0] COMP_CAL   = 4'd2;
    localparam logic [3:0] LEVEL_TRIM = 4'd3;
    localparam logic [3:0] TRAINED    = 4'd4;
    localparam logic [3:0] IDLE       = 4'd5;
    localparam logic [3:0] WAKE       = 4'd6;
    localparam logic [3:0] FAULT      = 4'd7;

    // Calibration and trim limits in word clocks
    // The trim count takes every trial at its longest: three stages of two
    // signs in two swap states, and four pulls that each run a pair again, are
    // 20 searches of five bits and a rail trial. The first trial waits Wc + 3,
    // each other one W + 3, the five symbol changes one more each, and done
    // reaches the sequencer in two. At W = 10 and Wc = 2 that is 1,559, and
    // the limit with 10 % on top is 1,715, so reset to a trim time-out stays
    // under 1,850 word clocks.
    localparam int CAL_LIMIT    = 256;
    localparam int TRIM_TRIALS  = 20 * 6;
    localparam int TRIM_COUNT   = (WAIT_COMPARATOR + 3) + (TRIM_TRIALS - 1) * (WAIT_CODE + 3) + 5 + 2;
    localparam int TRIM_LIMIT   = (11 * TRIM_COUNT + 9) / 10;
    localparam int LONGEST_WAIT = (TRIM_LIMIT > CAL_LIMIT) ? TRIM_LIMIT : CAL_LIMIT;
    localparam int TIMER_BITS   = $clog2(LONGEST_WAIT + 1);

    // Every time-out must fit the timer
    if (WAIT_SETTLE > LONGEST_WAIT || WAIT_WAKE > LONGEST_WAIT) begin : check_timer
        $error("tx_sequencer: a wait is longer than the timer holds");
    end
    if (WAIT_SETTLE < 2 || WAIT_WAKE < 2) begin : check_waits
        $error("tx_sequencer: the settle and wake waits must be at least 2 word clocks");
    end

    logic [TIMER_BITS-1:0] timer;
    logic        fresh;
    logic        settle_ahead;
    logic        cal_ahead;
    logic        trim_ahead;
    logic        wake_ahead;
    logic [3:0]  next_state;
    logic        set_cal_timeout;
    logic        set_trim_timeout;
    logic        set_range_error;
    logic        set_swap_error;

    // Next state
    always_comb begin
        next_state       = state;
        restart          = 1'b0;
        start_cal        = 1'b0;
        start_trim       = 1'b0;
        store            = 1'b0;
        clear_valid      = 1'b0;
        set_cal_timeout  = 1'b0;
        set_trim_timeout = 1'b0;
        set_range_error  = 1'b0;
        set_swap_error   = 1'b0;

        case (state)
            OFF, IDLE: begin
                if (link && held_valid) begin
                    next_state = WAKE;
                end else if (link) begin
                    next_state  = SETTLE;
                    restart     = 1'b1;
                    clear_valid = 1'b1;
                end
            end

            SETTLE: begin
                if (!link) begin
                    next_state = OFF;
                end else if (settle_ahead && !fresh) begin
                    next_state = COMP_CAL;
                    start_cal  = 1'b1;
                end
            end

            COMP_CAL: begin
                if (!link) begin
                    next_state = OFF;
                end else if (cal_out_of_range || (cal_ahead && !fresh)) begin
                    next_state      = FAULT;
                    set_cal_timeout = 1'b1;
                end else if (cal_done) begin
                    next_state = LEVEL_TRIM;
                    start_trim = 1'b1;
                end
            end

            LEVEL_TRIM: begin
                if (!link) begin
                    next_state = OFF;
                end else if (trim_swap_error) begin
                    next_state     = FAULT;
                    set_swap_error = 1'b1;
                end else if (trim_range_error) begin
                    next_state      = FAULT;
                    set_range_error = 1'b1;
                end else if (trim_ahead && !fresh) begin
                    next_state       = FAULT;
                    set_trim_timeout = 1'b1;
                end else if (trim_done) begin
                    next_state = TRAINED;
                    store      = 1'b1;
                end
            end

            // Codes lost to a double upset are trained again
            TRAINED: begin
                if (!link) begin
                    next_state = IDLE;
                end else if (held_lost) begin
                    next_state  = SETTLE;
                    restart     = 1'b1;
                    clear_valid = 1'b1;
                end
            end

            // A held code that fails its check starts a full training
            WAKE: begin
                if (!link) begin
                    next_state = IDLE;
                end else if (!held_valid) begin
                    next_state  = SETTLE;
                    restart     = 1'b1;
                    clear_valid = 1'b1;
                end else if (wake_ahead && !fresh) begin
                    next_state = TRAINED;
                end
            end

            // A fault holds until link_en falls
            FAULT: begin
                if (!link) next_state = OFF;
            end

            default: begin
                next_state = FAULT;
            end
        endcase
    end

    // Time-outs a step ahead
    // Each flag is set on the step before the timer reaches its time-out less
    // one, where the decode acts, and fresh is set on a step that changes the
    // state and clears the timer. The decode reads these registers rather than
    // a compare, and the flags' next values come from the timer alone.
    logic changing;
    logic timer_full;

    assign changing   = next_state != state;
    assign timer_full = timer == '1;

    function automatic logic ahead_next(input logic full, input logic [TIMER_BITS-1:0] count, input int limit);
        return !full && count == TIMER_BITS'(limit - 2);
    endfunction

    // Next values of the state, time in state and flags
    logic [3:0]            state_on_step;
    logic [TIMER_BITS-1:0] timer_on_step;
    logic                  fresh_on_step;
    logic [3:0]            ahead_on_step;
    logic                  cal_timeout_on_step;
    logic                  trim_timeout_on_step;
    logic                  range_error_on_step;
    logic                  swap_error_on_step;

    always_comb begin
        state_on_step        = next_state;
        timer_on_step        = changing ? '0 : timer_full ? timer : timer + 1'b1;
        fresh_on_step        = changing;
        ahead_on_step        = {ahead_next(timer_full, timer, WAIT_SETTLE),
                                ahead_next(timer_full, timer, CAL_LIMIT),
                                ahead_next(timer_full, timer, TRIM_LIMIT),
                                ahead_next(timer_full, timer, WAIT_WAKE)};
        cal_timeout_on_step  = cal_timeout;
        trim_timeout_on_step = trim_timeout;
        range_error_on_step  = range_error;
        swap_error_on_step   = swap_error;

        // A new training clears the flags of the last one
        if (restart) begin
            cal_timeout_on_step  = 1'b0;
            trim_timeout_on_step = 1'b0;
            range_error_on_step  = 1'b0;
            swap_error_on_step   = 1'b0;
        end
        if (set_cal_timeout)  cal_timeout_on_step  = 1'b1;
        if (set_trim_timeout) trim_timeout_on_step = 1'b1;
        if (set_range_error)  range_error_on_step  = 1'b1;
        if (set_swap_error)   swap_error_on_step   = 1'b1;
    end

    // Controls, registered with the state from its next value
    // The data path and the output registers load on every edge, so they read
    // a register rather than the decode.
    logic driver_on_on_step;
    logic comparator_on_on_step;
    logic short_inputs_on_step;
    logic calibrating_on_step;
    logic trimming_on_step;
    logic held_codes_on_step;
    logic trained_on_step;

    always_comb begin
        driver_on_on_step     = next_state == SETTLE || next_state == COMP_CAL || next_state == LEVEL_TRIM
                             || next_state == TRAINED || next_state == WAKE;
        comparator_on_on_step = next_state == SETTLE || next_state == COMP_CAL || next_state == LEVEL_TRIM;
        short_inputs_on_step  = next_state == SETTLE || next_state == COMP_CAL;
        calibrating_on_step   = next_state == COMP_CAL;
        trimming_on_step      = next_state == LEVEL_TRIM;
        held_codes_on_step    = next_state == TRAINED || next_state == IDLE || next_state == WAKE;
        trained_on_step       = next_state == TRAINED;
    end

    // Load on a step
    localparam int LOAD_BITS = 4 + TIMER_BITS + 1 + 4 + 4 + 7;
    logic [LOAD_BITS-1:0] load;

    tx_step_load #(
        .WIDTH (LOAD_BITS)
    ) load_on_step (
        .step    (step),
        .present ({state, timer, fresh, settle_ahead, cal_ahead, trim_ahead, wake_ahead,
                   cal_timeout, trim_timeout, range_error, swap_error,
                   driver_on, comparator_on, short_inputs, calibrating, trimming, held_codes, trained}),
        .next    ({state_on_step, timer_on_step, fresh_on_step, ahead_on_step,
                   cal_timeout_on_step, trim_timeout_on_step, range_error_on_step, swap_error_on_step,
                   driver_on_on_step, comparator_on_on_step, short_inputs_on_step, calibrating_on_step,
                   trimming_on_step, held_codes_on_step, trained_on_step}),
        .load    (load)
    );

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            timer         <= '0;
            fresh         <= 1'b1;
            settle_ahead  <= 1'b0;
            cal_ahead     <= 1'b0;
            trim_ahead    <= 1'b0;
            wake_ahead    <= 1'b0;
            cal_timeout   <= 1'b0;
            trim_timeout  <= 1'b0;
            range_error   <= 1'b0;
            swap_error    <= 1'b0;
            driver_on     <= 1'b0;
            comparator_on <= 1'b0;
            short_inputs  <= 1'b0;
            calibrating   <= 1'b0;
            trimming      <= 1'b0;
            held_codes    <= 1'b0;
            trained       <= 1'b0;
        end else begin
            {state, timer, fresh, settle_ahead, cal_ahead, trim_ahead, wake_ahead,
             cal_timeout, trim_timeout, range_error, swap_error,
             driver_on, comparator_on, short_inputs, calibrating, trimming, held_codes, trained} <= load;
        end
    end

endmodule
