// Transmitter logic
`timescale 1ps / 1ps

module tx_logic #(
    parameter int WAIT_CODE       /*verilator public*/ = 10,
    parameter int WAIT_COMPARATOR /*verilator public*/ = 2,
    parameter int WAIT_SETTLE     /*verilator public*/ = 32,
    parameter int WAIT_WAKE       /*verilator public*/ = 25
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic        link_en,
    input  logic        prbs_en,
    input  logic [31:0] data,
    input  logic        comp_out,
    output logic        word_clock,
    output logic [7:0]  msb,
    output logic [7:0]  lsb,
    output logic        driver_en,
    output logic [4:0]  trim_m,
    output logic [4:0]  trim_l,
    output logic        comp_en,
    output logic        comp_sel,
    output logic        comp_neg,
    output logic        comp_swap,
    output logic        comp_short,
    output logic [4:0]  comp_trim,
    output logic        comp_clk,
    output logic        trained,
    output logic        cal_timeout,
    output logic        trim_timeout,
    output logic        range_error,
    output logic        swap_error,
    output logic [3:0]  state
);

    // Check the waits at elaboration. A zero wait would clock the comparator
    // together with the change it must settle from.
    if (WAIT_CODE < 1 || WAIT_COMPARATOR < 1 || WAIT_SETTLE < 1 || WAIT_WAKE < 1) begin : check_waits
        $error("tx_logic: each wait must be at least 1 word clock");
    end

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] link_sync;
    logic [1:0] decision_sync;
    logic       link;
    logic       link_step;
    logic       held_ready;
    logic       held_lost;
    logic       decision;
    logic       step;

    logic [3:0] sequencer_state;
    logic       restart;
    logic       start_cal;
    logic       start_trim;
    logic       store;
    logic       clear_valid;
    logic       driver_on;
    logic       comparator_on;
    logic       short_inputs;
    logic       calibrating;
    logic       trimming;
    logic       held_codes;
    logic       sending;
    logic       cal_timeout_flag;
    logic       trim_timeout_flag;
    logic       range_error_flag;
    logic       swap_error_flag;

    logic [4:0] held_msb;
    logic [4:0] held_lsb;
    logic [4:0] held_comparator;
    logic       held_valid_bit;
    logic       held_uncorrectable;

    logic [4:0] cal_trim;
    logic       cal_clock;
    logic       cal_done;
    logic       cal_out_of_range;

    logic [4:0] trim_msb;
    logic [4:0] trim_lsb;
    logic [1:0] trim_symbol;
    logic       trim_sel;
    logic       trim_neg;
    logic       trim_swap;
    logic       trim_clock;
    logic [4:0] trim_comparator;
    logic       trim_done;
    logic       trim_range_error;
    logic       trim_swap_error;

    logic [1:0]  held_symbol;
    logic [1:0]  symbol_pair;
    logic [31:0] datapath_word;
    logic        datapath_prbs;

    // Release the reset on ck250
    // rst_n clears every register at once, and its release reaches them from
    // this synchroniser, a whole ck250 cycle ahead of the next edge.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise link_en and the comparator decision
    always_ff @(posedge ck250 or negedge reset_n) begin
        if (!reset_n) begin
            link_sync     <= 2'b00;
            decision_sync <= 2'b00;
        end else begin
            link_sync     <= {link_sync[0], link_en};
            decision_sync <= {decision_sync[0], comp_out};
        end
    end

    assign link     = link_sync[1];
    assign decision = decision_sync[1];

    // Advance the control once a word clock, on the edge where a word is loaded
    // step is high exactly when word_clock is low. It comes from a register of
    // its own, so that the word_clock output does not carry the control's
    // enables, and that register holds its inverse, which resets to zero,
    // because the kit's set flip-flop is about 0.8 ns slower at ss_n40C_1v60.
    logic between_steps;

    always_ff @(posedge ck250 or negedge reset_n) begin
        if (!reset_n)
            between_steps <= 1'b0;
        else
            between_steps <= !word_clock;
    end

    assign step = !between_steps;

    // Hand link_en and the held codes' check to the control on a step
    // The sequencer loads only on steps and its paths take two cycles, so what
    // it reads from registers that change on any edge is first taken on a step.
    logic [2:0] handed;

    tx_step_load #(
        .WIDTH (3)
    ) hand_on_step (
        .step    (step),
        .present ({link_step, held_ready, held_lost}),
        .next    ({link, held_valid_bit, held_uncorrectable}),
        .load    (handed)
    );

    always_ff @(posedge ck250 or negedge reset_n) begin
        if (!reset_n)
            {link_step, held_ready, held_lost} <= 3'b000;
        else
            {link_step, held_ready, held_lost} <= handed;
    end

    tx_sequencer #(
        .WAIT_CODE       (WAIT_CODE),
        .WAIT_COMPARATOR (WAIT_COMPARATOR),
        .WAIT_SETTLE     (WAIT_SETTLE),
        .WAIT_WAKE       (WAIT_WAKE)
    ) sequencer (
        .ck250            (ck250),
        .rst_n            (reset_n),
        .step             (step),
        .link             (link_step),
        .held_valid       (held_ready),
        .held_lost        (held_lost),
        .cal_done         (cal_done),
        .cal_out_of_range (cal_out_of_range),
        .trim_done        (trim_done),
        .trim_range_error (trim_range_error),
        .trim_swap_error  (trim_swap_error),
        .state            (sequencer_state),
        .restart          (restart),
        .start_cal        (start_cal),
        .start_trim       (start_trim),
        .store            (store),
        .clear_valid      (clear_valid),
        .driver_on        (driver_on),
        .comparator_on    (comparator_on),
        .short_inputs     (short_inputs),
        .calibrating      (calibrating),
        .trimming         (trimming),
        .held_codes       (held_codes),
        .trained          (sending),
        .cal_timeout      (cal_timeout_flag),
        .trim_timeout     (trim_timeout_flag),
        .range_error      (range_error_flag),
        .swap_error       (swap_error_flag)
    );

    tx_regs regs (
        .ck250            (ck250),
        .rst_n            (reset_n),
        .step             (step),
        .store            (store),
        .clear_valid      (clear_valid),
        .store_msb        (trim_msb),
        .store_lsb        (trim_lsb),
        .store_comparator (cal_trim),
        .code_msb         (held_msb),
        .code_lsb         (held_lsb),
        .code_comparator  (held_comparator),
        .valid            (held_valid_bit),
        .uncorrectable    (held_uncorrectable)
    );

    tx_comp_cal #(
        .WAIT_COMPARATOR (WAIT_COMPARATOR)
    ) comp_cal (
        .ck250        (ck250),
        .rst_n        (reset_n),
        .step         (step),
        .restart      (restart),
        .start        (start_cal),
        .run          (calibrating),
        .decision     (decision),
        .trim         (cal_trim),
        .comp_clk     (cal_clock),
        .done         (cal_done),
        .out_of_range (cal_out_of_range)
    );

    tx_level_trim #(
        .WAIT_CODE       (WAIT_CODE),
        .WAIT_COMPARATOR (WAIT_COMPARATOR)
    ) level_trim (
        .ck250       (ck250),
        .rst_n       (reset_n),
        .step        (step),
        .restart     (restart),
        .start       (start_trim),
        .run         (trimming),
        .decision    (decision),
        .calibrated  (cal_trim),
        .code_msb    (trim_msb),
        .code_lsb    (trim_lsb),
        .symbol      (trim_symbol),
        .sel         (trim_sel),
        .neg         (trim_neg),
        .swap        (trim_swap),
        .comparator  (trim_comparator),
        .comp_clk    (trim_clock),
        .done        (trim_done),
        .range_error (trim_range_error),
        .swap_error  (trim_swap_error)
    );

    // Hold one symbol outside TRAINED by feeding the data path a constant word.
    // Gray pair {MSB ^ LSB, MSB} gives binary MSB and LSB back.
    assign held_symbol = trimming ? trim_symbol : 2'd3;
    assign symbol_pair = {held_symbol[1] ^ held_symbol[0], held_symbol[1]};

    // Register the data path's selects
    // The pair and sending change only on steps and the data path takes a word
    // only on steps, so a copy taken on the edge between reaches the same word
    // and the data path reads registers. prbs_en is taken on that edge too, so
    // a change of it after that edge reaches the data path a word later.
    logic [1:0] pair_word;
    logic       sending_word;
    logic       prbs_word;

    always_ff @(posedge ck250 or negedge reset_n) begin
        if (!reset_n) begin
            pair_word    <= 2'b01;
            sending_word <= 1'b0;
            prbs_word    <= 1'b0;
        end else begin
            pair_word    <= symbol_pair;
            sending_word <= sending;
            prbs_word    <= sending && prbs_en;
        end
    end

    assign datapath_word = sending_word ? data : {16{pair_word}};
    assign datapath_prbs = prbs_word;

    tx_datapath datapath (
        .ck250      (ck250),
        .rst_n      (reset_n),
        .prbs_en    (datapath_prbs),
        .data       (datapath_word),
        .word_clock (word_clock),
        .msb        (msb),
        .lsb        (lsb)
    );

    // Register the controls
    always_ff @(posedge ck250 or negedge reset_n) begin
        if (!reset_n) begin
            driver_en    <= 1'b0;
            trim_m       <= 5'd16;
            trim_l       <= 5'd16;
            comp_en      <= 1'b0;
            comp_sel     <= 1'b0;
            comp_neg     <= 1'b0;
            comp_swap    <= 1'b0;
            comp_short   <= 1'b0;
            comp_trim    <= 5'd16;
            comp_clk     <= 1'b0;
            trained      <= 1'b0;
            cal_timeout  <= 1'b0;
            trim_timeout <= 1'b0;
            range_error  <= 1'b0;
            swap_error   <= 1'b0;
            state        <= 4'd0;
        end else begin
            driver_en    <= driver_on;
            trim_m       <= held_codes ? held_msb : trim_msb;
            trim_l       <= held_codes ? held_lsb : trim_lsb;
            comp_en      <= comparator_on;
            comp_sel     <= trimming && trim_sel;
            comp_neg     <= trimming && trim_neg;
            comp_swap    <= trimming && trim_swap;
            comp_short   <= short_inputs;
            comp_trim    <= held_codes ? held_comparator : trimming ? trim_comparator : cal_trim;
            comp_clk     <= (calibrating && cal_clock) || (trimming && trim_clock);
            trained      <= sending;
            cal_timeout  <= cal_timeout_flag;
            trim_timeout <= trim_timeout_flag;
            range_error  <= range_error_flag;
            swap_error   <= swap_error_flag;
            state        <= sequencer_state;
        end
    end

endmodule
