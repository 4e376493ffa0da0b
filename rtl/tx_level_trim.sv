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
    localparam logic [1:0] RATIO_SEARCH  = 2'd1;
    localparam logic [1:0] COMMON_TRACK  = 2'd2;
    localparam logic [1:0] RATIO_TRACK   = 2'd3;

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
    logic              tracking;
    logic              going_down;
    logic [4:0]        lower_bound;
    logic [4:0]        upper_bound;
    logic [4:0]        kept;
    logic              launch;
    logic              trip_found;
    logic              out_of_range;
    logic [4:0]        trip;
    logic [6:0]        sum;
    logic [4:0]        mean;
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
    logic              finished;

    // Controls of the next trial
    logic       next_outer;
    logic [1:0] next_symbol;
    logic [4:0] next_msb;
    logic [4:0] next_lsb;
    logic       symbol_change;
    logic       drive_change;
    logic [TIMER_BITS-1:0] next_timer;

    // Read the decision as "level larger than its tap in magnitude". Swap high
    // inverts the comparator, and with neg set it compares against -Vtap.
    assign outer = !phase[0];
    assign above = decision ^ swap ^ neg;

    // A higher common code raises every level, a higher LSB code lowers the inner ones
    assign high = outer ? above : !above;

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
            comp_clk <= 1'b0;

            if (restart) begin
                code_msb    <= 5'd16;
                code_lsb    <= 5'd16;
                symbol      <= 2'd3;
                sel         <= 1'b0;
                neg         <= 1'b0;
                swap        <= 1'b0;
                done        <= 1'b0;
                range_error <= 1'b0;
                busy        <= 1'b0;
                timer       <= '0;

            // Start on the positive outer level at mid-code. The codes and symbol
            // still hold their restart values, so only the comparator controls change.
            end else if (start) begin
                done        <= 1'b0;
                range_error <= 1'b0;
                busy        <= 1'b1;
                phase       <= COMMON_SEARCH;
                search      <= 2'd0;
                value       <= 5'd16;
                bit_index   <= 3'd4;
                result      <= 5'd0;
                rail_trial  <= 1'b0;
                first_trial <= 1'b1;
                moves       <= 3'd0;
                trip_sum    <= 7'd0;
                difference  <= 6'sd0;
                code_msb    <= 5'd16;
                code_lsb    <= 5'd16;
                symbol      <= 2'd3;
                sel         <= 1'b0;
                neg         <= 1'b0;
                swap        <= 1'b0;
                timer       <= TIMER_BITS'(WAIT_COMPARATOR + 2);

            end else if (!run) begin
                busy <= 1'b0;

            // Wait, then clock the comparator for one word clock
            end else if (busy && timer != 0) begin
                timer    <= timer - 1'b1;
                comp_clk <= (timer == CLOCK_TIME);

            // Take the decision and set up the next trial
            end else if (busy) begin
                phase       <= next_phase;
                search      <= next_search;
                value       <= next_value;
                bit_index   <= next_bit_index;
                result      <= next_result;
                rail_trial  <= next_rail_trial;
                first_trial <= next_first_trial;
                first_high  <= next_first_high;
                moves       <= next_moves;
                trip_sum    <= next_trip_sum;
                common_code <= next_common_code;
                lsb_code    <= next_lsb_code;
                difference  <= next_difference;

                if (out_of_range) begin
                    busy        <= 1'b0;
                    range_error <= 1'b1;
                end else if (finished) begin
                    busy     <= 1'b0;
                    done     <= 1'b1;
                    code_msb <= next_common_code;
                    code_lsb <= next_lsb_code;
                end else if (launch) begin
                    code_msb <= next_msb;
                    code_lsb <= next_lsb;
                    symbol   <= next_symbol;
                    sel      <= !next_outer;
                    neg      <= next_search[1];
                    swap     <= next_search[0];
                    timer    <= next_timer;
                end
            end
        end
    end

endmodule
