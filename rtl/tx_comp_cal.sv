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

    logic       decision_held;
    logic [4:0] kept;
    logic       at_rail;
    logic [4:0] rail_code;
    logic [4:0] beside_code;
    logic [1:0] rail_ones_next;
    logic [1:0] beside_ones_next;
    logic       top_rail;
    logic       rail_high;
    logic       beside_high;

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

    // Keep the bit while the comparator still reads low. The code kept is the
    // highest one that reads low, next to the lowest one that reads high.
    assign kept = decision_held ? result : trim;

    // Test both candidates for a rail ahead of the decision, which then only
    // selects, to keep the decision out of the compare.
    assign at_rail = decision_held ? (result == 5'd31 || result == 5'd0) : (trim == 5'd31 || trim == 5'd0);

    // Rail votes: three at the rail code, then three at the code beside it
    assign top_rail         = result[4];
    assign rail_code        = top_rail ? 5'd31 : 5'd0;
    assign beside_code      = top_rail ? 5'd30 : 5'd1;
    assign rail_ones_next   = rail_ones + 2'((vote_index < 3'd3) && decision_held);
    assign beside_ones_next = beside_ones + 2'((vote_index >= 3'd3) && decision_held);
    assign rail_high        = rail_ones_next >= 2'd2;
    assign beside_high      = beside_ones_next >= 2'd2;

    // Next values
    logic [4:0]            trim_on_step;
    logic                  comp_clk_on_step;
    logic                  done_on_step;
    logic                  out_of_range_on_step;
    logic                  busy_on_step;
    logic                  voting_on_step;
    logic [TIMER_BITS-1:0] timer_on_step;
    logic [2:0]            bit_index_on_step;
    logic [4:0]            result_on_step;
    logic [2:0]            vote_index_on_step;
    logic [1:0]            rail_ones_on_step;
    logic [1:0]            beside_ones_on_step;

    always_comb begin
        trim_on_step         = trim;
        comp_clk_on_step     = comp_clk;
        done_on_step         = done;
        out_of_range_on_step = out_of_range;
        busy_on_step         = busy;
        voting_on_step       = voting;
        timer_on_step        = timer;
        bit_index_on_step    = bit_index;
        result_on_step       = result;
        vote_index_on_step   = vote_index;
        rail_ones_on_step    = rail_ones;
        beside_ones_on_step  = beside_ones;

        comp_clk_on_step = 1'b0;

        if (restart) begin
            trim_on_step         = 5'd16;
            done_on_step         = 1'b0;
            out_of_range_on_step = 1'b0;
            busy_on_step         = 1'b0;
            timer_on_step        = '0;

        // Start the search at mid-code
        end else if (start) begin
            done_on_step         = 1'b0;
            out_of_range_on_step = 1'b0;
            busy_on_step         = 1'b1;
            voting_on_step       = 1'b0;
            bit_index_on_step    = 3'd4;
            result_on_step       = 5'd0;
            trim_on_step         = 5'd16;
            timer_on_step        = TRIAL_TIMER;

        end else if (!run) begin
            busy_on_step = 1'b0;

        // Wait, then clock the comparator for one word clock
        end else if (busy && timer != 0) begin
            timer_on_step    = timer - 1'b1;
            comp_clk_on_step = (timer == CLOCK_TIME);

        // Take the decision
        end else if (busy && !voting) begin
            result_on_step = kept;
            if (bit_index != 0) begin
                bit_index_on_step = bit_index - 1'b1;
                trim_on_step      = kept | (5'd1 << (bit_index - 1'b1));
                timer_on_step     = TRIAL_TIMER;
            end else if (at_rail) begin
                voting_on_step      = 1'b1;
                vote_index_on_step  = 3'd0;
                rail_ones_on_step   = 2'd0;
                beside_ones_on_step = 2'd0;
                trim_on_step        = kept;
                timer_on_step       = TRIAL_TIMER;
            end else begin
                trim_on_step = kept;
                busy_on_step = 1'b0;
                done_on_step = 1'b1;
            end

        end else if (busy) begin
            rail_ones_on_step   = rail_ones_next;
            beside_ones_on_step = beside_ones_next;
            if (vote_index != 3'd5) begin
                vote_index_on_step = vote_index + 1'b1;
                trim_on_step       = (vote_index >= 3'd2) ? beside_code : rail_code;
                timer_on_step      = TRIAL_TIMER;

            // An offset beyond the trim range never reads across the rail pair
            end else begin
                busy_on_step = 1'b0;
                if (top_rail ? (!rail_high && !beside_high) : (rail_high && beside_high)) begin
                    out_of_range_on_step = 1'b1;
                end else begin
                    trim_on_step = top_rail ? 5'd30 : 5'd0;
                    done_on_step = 1'b1;
                end
            end
        end
    end

    // Load on a step
    localparam int LOAD_BITS = 5 + 1 + 1 + 1 + 1 + 1 + TIMER_BITS + 3 + 5 + 3 + 2 + 2;
    logic [LOAD_BITS-1:0] load;

    tx_step_load #(
        .WIDTH (LOAD_BITS)
    ) load_on_step (
        .step    (step),
        .present ({trim, comp_clk, done, out_of_range, busy, voting, timer, bit_index, result,
                   vote_index, rail_ones, beside_ones}),
        .next    ({trim_on_step, comp_clk_on_step, done_on_step, out_of_range_on_step, busy_on_step,
                   voting_on_step, timer_on_step, bit_index_on_step, result_on_step, vote_index_on_step,
                   rail_ones_on_step, beside_ones_on_step}),
        .load    (load)
    );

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
        end else begin
            {trim, comp_clk, done, out_of_range, busy, voting, timer, bit_index, result,
             vote_index, rail_ones, beside_ones} <= load;
        end
    end

endmodule
