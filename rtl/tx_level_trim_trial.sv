// Level trim trial step
`timescale 1ps / 1ps

module tx_level_trim_trial #(
    parameter int WAIT_CODE       = 16,
    parameter int WAIT_COMPARATOR = 2,
    parameter int TIMER_BITS      = 5
) (
    // Decision, read as "level larger than its tap" against the outer taps
    input  logic                  high,

    // Search state
    input  logic [1:0]            phase,
    input  logic [1:0]            search,
    input  logic [4:0]            value,
    input  logic [2:0]            bit_index,
    input  logic [4:0]            result,
    input  logic                  rail_trial,
    input  logic                  first_trial,
    input  logic                  first_high,
    input  logic [2:0]            moves,
    input  logic [6:0]            trip_sum,
    input  logic [4:0]            common_code,
    input  logic [4:0]            lsb_code,
    input  logic signed [5:0]     difference,
    input  logic [1:0]            symbol,
    input  logic [4:0]            code_msb,
    input  logic [4:0]            code_lsb,

    // Next state
    output logic                  launch,
    output logic                  out_of_range,
    output logic                  finished,
    output logic [1:0]            next_phase,
    output logic [1:0]            next_search,
    output logic [4:0]            next_value,
    output logic [2:0]            next_bit_index,
    output logic [4:0]            next_result,
    output logic                  next_rail_trial,
    output logic                  next_first_trial,
    output logic                  next_first_high,
    output logic [2:0]            next_moves,
    output logic [6:0]            next_trip_sum,
    output logic [4:0]            next_common_code,
    output logic [4:0]            next_lsb_code,
    output logic signed [5:0]     next_difference,

    // Controls and wait of the next trial
    output logic                  next_outer,
    output logic [1:0]            next_symbol,
    output logic [4:0]            next_msb,
    output logic [4:0]            next_lsb,
    output logic [TIMER_BITS-1:0] next_timer
);

    localparam int WAIT_DRIVER = (WAIT_CODE > WAIT_COMPARATOR) ? WAIT_CODE : WAIT_COMPARATOR;

    localparam logic [1:0] COMMON_SEARCH = 2'd0;
    localparam logic [1:0] RATIO_SEARCH  = 2'd1;
    localparam logic [1:0] COMMON_TRACK  = 2'd2;
    localparam logic [1:0] RATIO_TRACK   = 2'd3;

    logic       tracking;
    logic       going_down;
    logic [4:0] lower_bound;
    logic [4:0] upper_bound;
    logic [4:0] kept;
    logic       trip_found;
    logic [4:0] trip;
    logic [6:0] sum;
    logic [4:0] mean;
    logic       symbol_change;
    logic       drive_change;
    assign tracking    = phase[1];
    assign going_down  = first_trial ? high : first_high;
    assign lower_bound = (phase == COMMON_TRACK && difference < 0) ? 5'(-difference) : 5'd0;
    assign upper_bound = (phase == COMMON_TRACK && difference > 0) ? 5'(6'sd31 - difference) : 5'd31;
    assign kept        = high ? result : value;

    // Step the search
    always_comb begin
        launch           = 1'b0;
        trip_found       = 1'b0;
        out_of_range     = 1'b0;
        trip             = value;
        next_phase       = phase;
        next_search      = search;
        next_value       = value;
        next_bit_index   = bit_index;
        next_result      = result;
        next_rail_trial  = rail_trial;
        next_first_trial = first_trial;
        next_first_high  = first_high;
        next_moves       = moves;
        next_trip_sum    = trip_sum;
        next_common_code = common_code;
        next_lsb_code    = lsb_code;
        next_difference  = difference;
        finished         = 1'b0;

        // Successive approximation, then one more trial at a rail. A trip code is
        // the lower code of the adjacent pair between which the decision flips.
        if (!tracking) begin
            if (rail_trial) begin
                if (value == 5'd31 ? !high : high) begin
                    out_of_range = 1'b1;
                end else begin
                    trip_found = 1'b1;
                    trip       = (value == 5'd31) ? 5'd30 : 5'd0;
                end
            end else if (bit_index != 0) begin
                launch         = 1'b1;
                next_result    = kept;
                next_bit_index = bit_index - 1'b1;
                next_value     = kept | (5'd1 << (bit_index - 1'b1));
            end else if (kept == 5'd31 || kept == 5'd0) begin
                launch          = 1'b1;
                next_result     = kept;
                next_rail_trial = 1'b1;
                next_value      = kept;
            end else begin
                trip_found = 1'b1;
                trip       = kept;
            end

        // Tracking, one code a step until the decision reverses
        end else begin
            if (!first_trial && high != first_high) begin
                trip_found = 1'b1;
                trip       = first_high ? value : value - 1'b1;
            end else if (going_down ? value == lower_bound : value == upper_bound) begin
                out_of_range = 1'b1;
            end else if (moves == 3'd4) begin
                trip_found = 1'b1;
                trip       = going_down ? value - 1'b1 : value;
            end else begin
                launch           = 1'b1;
                next_first_trial = 1'b0;
                next_first_high  = going_down;
                next_moves       = moves + 1'b1;
                next_value       = going_down ? value - 1'b1 : value + 1'b1;
            end
        end

        // Keep the rounded-up mean of four trip codes, then move on
        sum  = trip_sum + 7'(trip);
        mean = 5'((sum + 7'd3) >> 2);
        if (trip_found) begin
            launch           = 1'b1;
            next_trip_sum    = sum;
            next_search      = search + 1'b1;
            next_rail_trial  = 1'b0;
            next_bit_index   = 3'd4;
            next_result      = 5'd0;
            next_first_trial = 1'b1;
            next_moves       = 3'd0;
            next_value       = tracking ? (phase == COMMON_TRACK ? common_code : lsb_code) : 5'd16;

            if (search == 2'd3) begin
                next_trip_sum = 7'd0;
                next_phase    = phase + 1'b1;
                case (phase)
                    COMMON_SEARCH: begin
                        next_common_code = mean;
                        next_value       = 5'd16;
                    end
                    RATIO_SEARCH: begin
                        next_lsb_code   = mean;
                        next_difference = $signed({1'b0, mean}) - $signed({1'b0, common_code});
                        next_value      = common_code;
                    end
                    COMMON_TRACK: begin
                        next_common_code = mean;
                        next_lsb_code    = 5'($signed({1'b0, mean}) + difference);
                        next_value       = 5'($signed({1'b0, mean}) + difference);
                    end
                    RATIO_TRACK: begin
                        next_lsb_code = mean;
                        launch        = 1'b0;
                        finished      = 1'b1;
                    end
                endcase
            end
        end
    end

    // Controls and wait of the next trial
    assign next_outer  = !next_phase[0];
    assign next_symbol = next_outer ? (next_search[1] ? 2'd0 : 2'd3) : (next_search[1] ? 2'd1 : 2'd2);
    assign next_msb    = next_outer ? next_value : next_common_code;
    assign next_lsb    = next_outer ? 5'($signed({1'b0, next_value}) + next_difference) : next_value;

    // The held symbol reaches the pads one word clock after the controls, so
    // a symbol change adds one word clock to the wait.
    assign symbol_change = next_symbol != symbol;
    assign drive_change  = symbol_change || next_msb != code_msb || next_lsb != code_lsb;
    assign next_timer    = drive_change ? TIMER_BITS'(WAIT_DRIVER + 2 + int'(symbol_change))
                                        : TIMER_BITS'(WAIT_COMPARATOR + 2);

endmodule
