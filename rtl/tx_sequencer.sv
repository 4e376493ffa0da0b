// Wake-up and training sequencer
`timescale 1ps / 1ps

module tx_sequencer #(
    parameter int WAIT_CODE   = 16,
    parameter int WAIT_SETTLE = 32,
    parameter int WAIT_WAKE   = 25
) (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       step,
    input  logic       link,
    input  logic       held_valid,
    input  logic       cal_done,
    input  logic       cal_out_of_range,
    input  logic       trim_done,
    input  logic       trim_range_error,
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
    output logic       range_error
);

    localparam logic [3:0] OFF        = 4'd0;
    localparam logic [3:0] SETTLE     = 4'd1;
    localparam logic [3:0] COMP_CAL   = 4'd2;
    localparam logic [3:0] LEVEL_TRIM = 4'd3;
    localparam logic [3:0] TRAINED    = 4'd4;
    localparam logic [3:0] IDLE       = 4'd5;
    localparam logic [3:0] WAKE       = 4'd6;
    localparam logic [3:0] FAULT      = 4'd7;

    // Calibration and trim limits in word clocks. The trim limit is 80 trials
    // of W + 3 plus 10 %, counted from the end of calibration.
    localparam int CAL_LIMIT  = 256;
    localparam int TRIM_LIMIT = 88 * (WAIT_CODE + 3);

    logic [15:0] timer;
    logic [3:0]  next_state;
    logic        set_cal_timeout;
    logic        set_trim_timeout;
    logic        set_range_error;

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

        case (state)
            OFF, IDLE: begin
                if (link && held_valid) begin
                    next_state = WAKE;
                end else if (link) begin
                    next_state  = SETTLE;
                    restart     = step;
                    clear_valid = step;
                end
            end

            SETTLE: begin
                if (!link) begin
                    next_state = OFF;
                end else if (timer == 16'(WAIT_SETTLE - 1)) begin
                    next_state = COMP_CAL;
                    start_cal  = step;
                end
            end

            COMP_CAL: begin
                if (!link) begin
                    next_state = OFF;
                end else if (cal_out_of_range || timer == 16'(CAL_LIMIT - 1)) begin
                    next_state      = FAULT;
                    set_cal_timeout = 1'b1;
                end else if (cal_done) begin
                    next_state = LEVEL_TRIM;
                    start_trim = step;
                end
            end

            LEVEL_TRIM: begin
                if (!link) begin
                    next_state = OFF;
                end else if (trim_range_error) begin
                    next_state      = FAULT;
                    set_range_error = 1'b1;
                end else if (timer == 16'(TRIM_LIMIT - 1)) begin
                    next_state       = FAULT;
                    set_trim_timeout = 1'b1;
                end else if (trim_done) begin
                    next_state = TRAINED;
                    store      = step;
                end
            end

            TRAINED: begin
                if (!link) next_state = IDLE;
            end

            // A held code that fails its check starts a full training
            WAKE: begin
                if (!link) begin
                    next_state = IDLE;
                end else if (!held_valid) begin
                    next_state  = SETTLE;
                    restart     = step;
                    clear_valid = step;
                end else if (timer == 16'(WAIT_WAKE - 1)) begin
                    next_state = TRAINED;
                end
            end

            default: begin
                next_state = FAULT;
            end
        endcase
    end

    // State, time in state and flags
    // Next values
    logic [3:0]  state_on_step;
    logic [15:0] timer_on_step;
    logic        cal_timeout_on_step;
    logic        trim_timeout_on_step;
    logic        range_error_on_step;

    // Next values, loaded on a step
    // The step enable is applied last, so that it reaches each register through
    // one multiplexer rather than through the next-value logic.
    always_comb begin
        state_on_step        = state;
        timer_on_step        = timer;
        cal_timeout_on_step  = cal_timeout;
        trim_timeout_on_step = trim_timeout;
        range_error_on_step  = range_error;

        state_on_step = next_state;
        if (next_state != state) timer_on_step = 16'd0;
        else if (timer != 16'hffff) timer_on_step = timer + 1'b1;
        if (set_cal_timeout)  cal_timeout_on_step  = 1'b1;
        if (set_trim_timeout) trim_timeout_on_step = 1'b1;
        if (set_range_error)  range_error_on_step  = 1'b1;
    end

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= 16'd0;
            cal_timeout  <= 1'b0;
            trim_timeout <= 1'b0;
            range_error  <= 1'b0;
        end else if (step) begin
            state        <= state_on_step;
            timer        <= timer_on_step;
            cal_timeout  <= cal_timeout_on_step;
            trim_timeout <= trim_timeout_on_step;
            range_error  <= range_error_on_step;
        end
    end

    // Decode controls
    // Each control is registered with the state from its next value, so that
    // the data path and the output registers, which load on every edge, read
    // a register rather than the decode.
    // Next values
    logic  driver_on_on_step;
    logic  comparator_on_on_step;
    logic  short_inputs_on_step;
    logic  calibrating_on_step;
    logic  trimming_on_step;
    logic  held_codes_on_step;
    logic  trained_on_step;

    // Next values, loaded on a step
    // The step enable is applied last, so that it reaches each register through
    // one multiplexer rather than through the next-value logic.
    always_comb begin
        driver_on_on_step     = driver_on;
        comparator_on_on_step = comparator_on;
        short_inputs_on_step  = short_inputs;
        calibrating_on_step   = calibrating;
        trimming_on_step      = trimming;
        held_codes_on_step    = held_codes;
        trained_on_step       = trained;

        driver_on_on_step     = next_state == SETTLE || next_state == COMP_CAL || next_state == LEVEL_TRIM
                      || next_state == TRAINED || next_state == WAKE;
        comparator_on_on_step = next_state == SETTLE || next_state == COMP_CAL || next_state == LEVEL_TRIM;
        short_inputs_on_step  = next_state == SETTLE || next_state == COMP_CAL;
        calibrating_on_step   = next_state == COMP_CAL;
        trimming_on_step      = next_state == LEVEL_TRIM;
        held_codes_on_step    = next_state == TRAINED || next_state == IDLE || next_state == WAKE;
        trained_on_step       = next_state == TRAINED;
    end

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            driver_on     <= 1'b0;
            comparator_on <= 1'b0;
            short_inputs  <= 1'b0;
            calibrating   <= 1'b0;
            trimming      <= 1'b0;
            held_codes    <= 1'b0;
            trained       <= 1'b0;
        end else if (step) begin
            driver_on     <= driver_on_on_step;
            comparator_on <= comparator_on_on_step;
            short_inputs  <= short_inputs_on_step;
            calibrating   <= calibrating_on_step;
            trimming      <= trimming_on_step;
            held_codes    <= held_codes_on_step;
            trained       <= trained_on_step;
        end
    end

endmodule
