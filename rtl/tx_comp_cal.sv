// Comparator offset calibration
`timescale 1ps / 1ps

module tx_comp_cal #(
    parameter int WAIT_COMPARATOR = 2
) (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       step,
    input  logic       restart,
    input  logic       start,
    input  logic       run,
    input  logic       decision,
    output logic [4:0] trim,
    output logic       comp_clk,
    output logic       done,
    output logic       out_of_range
);

    localparam int TIMER_BITS = $clog2(WAIT_COMPARATOR + 3);
    localparam logic [TIMER_BITS-1:0] TRIAL_TIMER = TIMER_BITS'(WAIT_COMPARATOR + 2);
    localparam logic [TIMER_BITS-1:0] CLOCK_TIME  = TIMER_BITS'(3);

    logic                  busy;
    logic                  voting;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            bit_index;
    logic [4:0]            result;
    logic [2:0]            vote_index;
    logic [1:0]            rail_ones;
    logic [1:0]            beside_ones;

    logic [4:0] kept;
    logic [4:0] rail_code;
    logic [4:0] beside_code;
    logic [1:0] rail_ones_next;
    logic [1:0] beside_ones_next;
    logic       top_rail;
    logic       rail_high;
    logic       beside_high;

    // Keep the bit while the comparator still reads low. The code kept is the
    // highest one that reads low, next to the lowest one that reads high.
    assign kept = decision ? result : trim;

    // Rail votes: three at the rail code, then three at the code beside it
    assign top_rail         = result[4];
    assign rail_code        = top_rail ? 5'd31 : 5'd0;
    assign beside_code      = top_rail ? 5'd30 : 5'd1;
    assign rail_ones_next   = rail_ones + 2'((vote_index < 3'd3) && decision);
    assign beside_ones_next = beside_ones + 2'((vote_index >= 3'd3) && decision);
    assign rail_high        = rail_ones_next >= 2'd2;
    assign beside_high      = beside_ones_next >= 2'd2;

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            trim         <= 5'd16;
            comp_clk     <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            busy         <= 1'b0;
            voting       <= 1'b0;
            timer        <= '0;
            bit_index    <= 3'd4;
            result       <= 5'd0;
            vote_index   <= 3'd0;
            rail_ones    <= 2'd0;
            beside_ones  <= 2'd0;
        end else if (step) begin
            comp_clk <= 1'b0;

            if (restart) begin
                trim         <= 5'd16;
                done         <= 1'b0;
                out_of_range <= 1'b0;
                busy         <= 1'b0;
                timer        <= '0;

            // Start the search at mid-code
            end else if (start) begin
                done         <= 1'b0;
                out_of_range <= 1'b0;
                busy         <= 1'b1;
                voting       <= 1'b0;
                bit_index    <= 3'd4;
                result       <= 5'd0;
                trim         <= 5'd16;
                timer        <= TRIAL_TIMER;

            end else if (!run) begin
                busy <= 1'b0;

            // Wait, then clock the comparator for one word clock
            end else if (busy && timer != 0) begin
                timer    <= timer - 1'b1;
                comp_clk <= (timer == CLOCK_TIME);

            // Take the decision
            end else if (busy && !voting) begin
                result <= kept;
                if (bit_index != 0) begin
                    bit_index <= bit_index - 1'b1;
                    trim      <= kept | (5'd1 << (bit_index - 1'b1));
                    timer     <= TRIAL_TIMER;
                end else if (kept == 5'd31 || kept == 5'd0) begin
                    voting      <= 1'b1;
                    vote_index  <= 3'd0;
                    rail_ones   <= 2'd0;
                    beside_ones <= 2'd0;
                    trim        <= kept;
                    timer       <= TRIAL_TIMER;
                end else begin
                    trim <= kept;
                    busy <= 1'b0;
                    done <= 1'b1;
                end

            end else if (busy) begin
                rail_ones   <= rail_ones_next;
                beside_ones <= beside_ones_next;
                if (vote_index != 3'd5) begin
                    vote_index <= vote_index + 1'b1;
                    trim       <= (vote_index >= 3'd2) ? beside_code : rail_code;
                    timer      <= TRIAL_TIMER;

                // An offset beyond the trim range never reads across the rail pair
                end else begin
                    busy <= 1'b0;
                    if (top_rail ? (!rail_high && !beside_high) : (rail_high && beside_high)) begin
                        out_of_range <= 1'b1;
                    end else begin
                        trim <= top_rail ? 5'd30 : 5'd0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
