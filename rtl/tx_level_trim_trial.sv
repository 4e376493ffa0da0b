// Level trim trial step
`timescale 1ps / 1ps

module tx_level_trim_trial #(
    parameter int WAIT_CODE       = 10,
    parameter int WAIT_COMPARATOR = 2,
    parameter int TIMER_BITS      = 4,
    parameter int PULL_STEPS      = 8,
    parameter int SWAP_LIMIT      = 12
) (
    // Decision, read as "code above its trip"
    input  logic                  high,

    // Search state
    input  logic [1:0]            phase,
    input  logic [1:0]            search,
    input  logic [4:0]            value,
    input  logic [2:0]            bit_index,
    input  logic [4:0]            result,
    input  logic                  rail_trial,
    input  logic signed [5:0]     first_trip,
    input  logic [6:0]            trip_sum,
    input  logic [6:0]            inner_sum,
    input  logic [4:0]            common_code,
    input  logic [3:0]            pulled,
    input  logic [3:0]            pull_up,
    input  logic [4:0]            calibrated,
    input  logic [1:0]            symbol,
    input  logic [4:0]            code_msb,
    input  logic [4:0]            code_lsb,

    // Next state
    output logic                  launch,
    output logic                  out_of_range,
    output logic                  swap_error,
    output logic                  finished,
    output logic [1:0]            next_phase,
    output logic [1:0]            next_search,
    output logic [4:0]            next_value,
    output logic [2:0]            next_bit_index,
    output logic [4:0]            next_result,
    output logic                  next_rail_trial,
    output logic signed [5:0]     next_first_trip,
    output logic [6:0]            next_trip_sum,
    output logic [6:0]            next_inner_sum,
    output logic [4:0]            next_common_code,
    output logic [4:0]            next_lsb_code,
    output logic [3:0]            next_pulled,
    output logic [3:0]            next_pull_up,

    // Controls and wait of the next trial
    output logic                  next_outer,
    output logic [1:0]            next_symbol,
    output logic [4:0]            next_msb,
    output logic [4:0]            next_lsb,
    output logic [4:0]            next_comparator,
    output logic [TIMER_BITS-1:0] next_timer
);

    localparam int WAIT_DRIVER = (WAIT_CODE > WAIT_COMPARATOR) ? WAIT_CODE : WAIT_COMPARATOR;

    localparam logic [1:0] COMMON_SEARCH = 2'd0;
    localparam logic [1:0] INNER_SEARCH  = 2'd1;

    localparam logic signed [5:0] BEYOND_LOW  = -6'sd1;
    localparam logic signed [5:0] BEYOND_HIGH = 6'sd31;

    logic                 inner;
    logic                 negative;
    logic [1:0]           tap;
    logic [3:0]           tap_mask;
    logic                 swap_high;
    logic                 tap_pulled;
    logic                 pull_direction;
    logic [4:0]           kept;
    logic                 trip_found;
    logic signed [5:0]    trip;
    logic                 first_beyond;
    logic                 trip_beyond;
    logic signed [6:0]    difference;
    logic [6:0]           distance;
    logic [6:0]           sum;
    logic [8:0]           weighted;
    logic [1:0]           next_tap;
    logic                 next_pulled_tap;
    logic                 next_pull_up_tap;
    logic [5:0]           pulled_comparator;
    logic [4:0]           raised_comparator;
    logic [4:0]           lowered_comparator;
    logic                 symbol_change;
    logic                 drive_change;

    assign inner    = phase == INNER_SEARCH;
    assign negative = search[1];
    assign tap      = {inner, negative};
    assign tap_mask = 4'd1 << tap;
    assign kept     = high ? result : value;

    // Icarus takes no constant bit select inside an always block.
    assign swap_high  = search[0];
    assign tap_pulled = (pulled & tap_mask) != 0;

    // Trips of the pair and their difference; a trip beyond a rail reads as
    // -1 or 31, so a dead swap shows at least 16 codes apart.
    assign first_beyond = first_trip == BEYOND_LOW || first_trip == BEYOND_HIGH;
    assign trip_beyond  = trip == BEYOND_LOW || trip == BEYOND_HIGH;
    assign difference   = 7'(first_trip) - 7'(trip);
    assign distance     = difference < 0 ? 7'(-difference) : 7'(difference);
    assign sum          = trip_sum + 7'(first_trip) + 7'(trip);

    // A pull raises the trim code where it must lower the swap-low trip
    assign pull_direction = (difference > 0) ^ negative ^ inner;

    // LSB code for the ratio against the outer level as it stands
    // The crossings lie half a code above the mean trips, x = S/4 + 1/2, and
    // round((3 x_inner + x_outer)/4) puts the inner level at a third of the
    // outer one; with both sums that is (3 S_inner + S_outer + 16) / 16.
    assign weighted = 9'(3 * inner_sum) + 9'(sum) + 9'd16;

    // Trip of the search, once it is found
    // Successive approximation, then one more trial at a rail. A trip code is
    // the lower code of the adjacent pair between which the decision flips.
    always_comb begin
        trip_found = 1'b0;
        trip       = 6'(value);
        if (rail_trial) begin
            trip_found = 1'b1;
            if (value == 5'd31)
                trip = high ? 6'sd30 : BEYOND_HIGH;
            else
                trip = high ? BEYOND_LOW : 6'sd0;
        end else if (bit_index == 0 && kept != 5'd31 && kept != 5'd0) begin
            trip_found = 1'b1;
            trip       = 6'(kept);
        end
    end

    // Step the search
    always_comb begin
        launch           = 1'b0;
        out_of_range     = 1'b0;
        swap_error       = 1'b0;
        finished         = 1'b0;
        next_phase       = phase;
        next_search      = search;
        next_value       = value;
        next_bit_index   = bit_index;
        next_result      = result;
        next_rail_trial  = rail_trial;
        next_first_trip  = first_trip;
        next_trip_sum    = trip_sum;
        next_inner_sum   = inner_sum;
        next_common_code = common_code;
        next_lsb_code    = code_lsb;
        next_pulled      = pulled;
        next_pull_up     = pull_up;

        // Next bit, or the rail trial
        if (!rail_trial && bit_index != 0) begin
            launch         = 1'b1;
            next_result    = kept;
            next_bit_index = bit_index - 1'b1;
            next_value     = kept | (5'd1 << (bit_index - 1'b1));
        end else if (!rail_trial && !trip_found) begin
            launch          = 1'b1;
            next_result     = kept;
            next_rail_trial = 1'b1;
            next_value      = kept;
        end

        // Next search from mid-code
        if (trip_found) begin
            launch          = 1'b1;
            next_rail_trial = 1'b0;
            next_bit_index  = 3'd4;
            next_result     = 5'd0;
            next_value      = 5'd16;

            // Swap low: keep the trip for the pair
            if (!swap_high) begin
                next_first_trip = trip;
                next_search     = search + 1'b1;

            // Both trips inside: keep them, then the other sign or the next stage
            end else if (!first_beyond && !trip_beyond) begin
                next_trip_sum = sum;
                next_search   = search + 1'b1;
                if (search == 2'd3) begin
                    next_trip_sum = 7'd0;
                    next_phase    = phase + 1'b1;
                    case (phase)
                        COMMON_SEARCH: next_common_code = 5'((sum + 7'd3) >> 2);
                        INNER_SEARCH:  next_inner_sum   = sum;
                        default: begin
                            next_lsb_code = 5'(weighted >> 4);
                            launch        = 1'b0;
                            finished      = 1'b1;
                        end
                    endcase
                end

            // Both beyond the same rail: the level cannot reach its tap
            end else if (first_trip == trip) begin
                launch       = 1'b0;
                out_of_range = 1'b1;

            // Pull the two states together once a tap, then run the pair again.
            // The trim moves the two states' trips in opposite directions, so
            // the pull cancels in their mean whatever its size.
            end else if (!tap_pulled) begin
                next_pulled  = pulled | tap_mask;
                next_pull_up = pull_direction ? (pull_up | tap_mask) : (pull_up & ~tap_mask);
                next_search  = search - 1'b1;

            // Still apart after the pull: the states disagree, or the level is out of range
            end else begin
                launch       = 1'b0;
                swap_error   = distance > 7'(SWAP_LIMIT);
                out_of_range = distance <= 7'(SWAP_LIMIT);
            end
        end
    end

    // Controls of the next trial
    assign next_outer  = next_phase != INNER_SEARCH;
    assign next_symbol = next_outer ? (next_search[1] ? 2'd0 : 2'd3) : (next_search[1] ? 2'd1 : 2'd2);
    assign next_msb    = (next_phase == COMMON_SEARCH) ? next_value : next_common_code;
    assign next_lsb    = next_value;

    // Comparator trim of the next trial, pulled and held inside the range
    assign next_tap          = {next_phase == INNER_SEARCH, next_search[1]};
    assign next_pulled_tap   = next_pulled[next_tap];
    assign next_pull_up_tap  = next_pull_up[next_tap];
    assign pulled_comparator = next_pull_up_tap ? 6'(calibrated) + 6'(PULL_STEPS)
                                                : 6'(calibrated) - 6'(PULL_STEPS);
    assign raised_comparator  = pulled_comparator[5] ? 5'd31 : pulled_comparator[4:0];
    assign lowered_comparator = pulled_comparator[5] ? 5'd0 : pulled_comparator[4:0];
    assign next_comparator    = !next_pulled_tap ? calibrated
                              : next_pull_up_tap ? raised_comparator : lowered_comparator;

    // The held symbol reaches the pads one word clock after the controls, so
    // a symbol change adds one word clock to the wait.
    assign symbol_change = next_symbol != symbol;
    assign drive_change  = symbol_change || next_msb != code_msb || next_lsb != code_lsb;
    assign next_timer    = drive_change ? TIMER_BITS'(WAIT_DRIVER + 2 + int'(symbol_change))
                                        : TIMER_BITS'(WAIT_COMPARATOR + 2);

endmodule
