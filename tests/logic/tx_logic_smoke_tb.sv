// Training smoke testbench
`timescale 1ps / 1ps

module tx_logic_smoke_tb;

    parameter int WAIT_CODE       = 10;
    parameter int WAIT_COMPARATOR = 2;
    localparam real WORD_PS        = 8000.0;

    localparam logic [3:0] OFF        = 4'd0;
    localparam logic [3:0] SETTLE     = 4'd1;
    localparam logic [3:0] COMP_CAL   = 4'd2;
    localparam logic [3:0] LEVEL_TRIM = 4'd3;
    localparam logic [3:0] TRAINED    = 4'd4;
    localparam logic [3:0] IDLE       = 4'd5;
    localparam logic [3:0] FAULT      = 4'd7;

    logic        ck250 = 1'b0;
    logic        rst_n = 1'b0;
    logic        link_en = 1'b0;
    logic        prbs_en = 1'b0;
    logic [31:0] data = 32'h0;
    logic        comp_out;
    logic        word_clock;
    logic [7:0]  msb;
    logic [7:0]  lsb;
    logic        driver_en;
    logic [4:0]  trim_m;
    logic [4:0]  trim_l;
    logic        comp_en;
    logic        comp_sel;
    logic        comp_neg;
    logic        comp_swap;
    logic        comp_short;
    logic [4:0]  comp_trim;
    logic        comp_clk;
    logic        trained;
    logic        cal_timeout;
    logic        trim_timeout;
    logic        range_error;
    logic        swap_error;
    logic [3:0]  state;

    logic [3:0] drop_states[5] = '{SETTLE, COMP_CAL, COMP_CAL, LEVEL_TRIM, LEVEL_TRIM};
    int         drop_delays[5] = '{10, 1, 15, 20, 300};
    int failures = 0;
    int cases    = 0;
    int word_clocks = 0;
    bit saw_settle = 1'b0;

    always #2000 ck250 = ~ck250;
    always @(posedge word_clock) word_clocks++;
    always @(posedge ck250) if (state == SETTLE) saw_settle = 1'b1;

    tx_logic #(
        .WAIT_CODE       (WAIT_CODE),
        .WAIT_COMPARATOR (WAIT_COMPARATOR)
    ) dut (.*);

    tx_analog_standin analog (
        .ck250      (ck250),
        .msb        (msb),
        .lsb        (lsb),
        .driver_en  (driver_en),
        .trim_m     (trim_m),
        .trim_l     (trim_l),
        .comp_en    (comp_en),
        .comp_sel   (comp_sel),
        .comp_neg   (comp_neg),
        .comp_swap  (comp_swap),
        .comp_short (comp_short),
        .comp_trim  (comp_trim),
        .comp_clk   (comp_clk),
        .comp_out   (comp_out)
    );

    // Stand-in settings of a nominal lane
    task automatic nominal_analog();
        analog.load_ohm          = 50.7;
        analog.msb_current_a     = 3.6e-3;
        analog.lsb_current_a     = 1.8e-3;
        analog.negative_gain     = 1.0;
        analog.offset_v          = 3.0e-3;
        analog.shift_swap_low_v  = 0.0;
        analog.shift_swap_high_v = 0.0;
        analog.noise_rms_v       = 0.0;
        analog.swap_dead         = 1'b0;
        analog.driver_lag_ps     = WAIT_CODE * WORD_PS - 1000.0;
        analog.comparator_lag_ps = WAIT_COMPARATOR * WORD_PS - 1000.0;
        analog.decision_delay_ps = 3900.0;
        analog.shortest_driver_wait_ps     = 1.0e12;
        analog.shortest_comparator_wait_ps = 1.0e12;
    endtask

    // Ideal codes of the stand-in, from its linear levels
    function automatic real ideal_code(input real current_a, input real level_v);
        return (level_v / (analog.load_ohm * current_a) - 0.75) * 62.0;
    endfunction

    // Training meets the taps with the mean size of both signs
    function automatic real mean_gain();
        return (1.0 + analog.negative_gain) / 2.0;
    endfunction

    function automatic real ideal_msb();
        return ideal_code(analog.msb_current_a, (analog.outer_tap_v + analog.inner_tap_v) / 2.0 / mean_gain());
    endfunction

    function automatic real ideal_lsb();
        return ideal_code(analog.lsb_current_a, (analog.outer_tap_v - analog.inner_tap_v) / 2.0 / mean_gain());
    endfunction

    // Level ratio 3 inner / outer of a code pair, the figure the LSB code is chosen for
    function automatic real level_ratio(input int code_msb, input int code_lsb);
        return 3.0 * analog.level(2, code_msb, code_lsb) / analog.level(3, code_msb, code_lsb);
    endfunction

    // Reset, then raise link_en
    task automatic reset_and_link();
        rst_n   = 1'b0;
        link_en = 1'b0;
        repeat (4) @(posedge ck250);
        #1000 rst_n = 1'b1;
        link_en     = 1'b1;
        word_clocks = 0;
    endtask

    // Run until a state or a word-clock limit
    task automatic run_until(input logic [3:0] target, input int limit, output int taken, output bit reached);
        int start;
        start   = word_clocks;
        reached = 1'b0;
        while (word_clocks - start < limit) begin
            @(posedge ck250);
            if (state == target) begin
                reached = 1'b1;
                break;
            end
        end
        taken = word_clocks - start;
    endtask

    task automatic check(input string name, input bit pass, input string detail);
        cases++;
        if (pass) begin
            $display("  pass  %s: %s", name, detail);
        end else begin
            failures++;
            $display("  FAIL  %s: %s", name, detail);
        end
    endtask

    function automatic bit near(input int code, input real ideal);
        return (real'(code) - ideal <= 1.0) && (ideal - real'(code) <= 1.0);
    endfunction

    // Train and compare the codes with the ideal ones
    task automatic train_case(input string name, input bit expect_trained);
        int  taken;
        bit  reached;
        real msb_ideal;
        real lsb_ideal;
        msb_ideal = ideal_msb();
        lsb_ideal = ideal_lsb();
        reset_and_link();
        run_until(TRAINED, 2500, taken, reached);
        if (!expect_trained) begin
            check(name, !reached && (range_error || trim_timeout || cal_timeout || swap_error) && state == FAULT,
                  $sformatf("state %0d, flags cal %0b trim %0b range %0b swap %0b, codes %0d %0d", state,
                            cal_timeout, trim_timeout, range_error, swap_error, trim_m, trim_l));
            return;
        end
        check(name, reached && !cal_timeout && !trim_timeout && !range_error
                    && near(trim_m, msb_ideal) && near(trim_l, lsb_ideal)
                    && analog.mixed_decisions == 0 && taken <= 2000,
              $sformatf("reset to trained %0d word clocks, codes %0d %0d (ideal %.2f %.2f), comparator %0d, mixed %0d",
                        taken, trim_m, trim_l, msb_ideal, lsb_ideal, comp_trim, analog.mixed_decisions));
    endtask

    initial begin
        int  taken;
        bit  reached;
        int  held_m;
        int  held_l;
        int  seed;
        bit  noise_pass;

        $display("tx_logic smoke test: W = %0d, Wc = %0d", WAIT_CODE, WAIT_COMPARATOR);

        // Nominal training
        $display("nominal training");
        nominal_analog();
        train_case("nominal", 1'b1);
        held_m = trim_m;
        held_l = trim_l;
        check("waits", analog.shortest_driver_wait_ps >= WAIT_CODE * WORD_PS
                       && analog.shortest_comparator_wait_ps >= WAIT_COMPARATOR * WORD_PS,
              $sformatf("shortest wait before comp_clk rises: %.1f ns after a driver change, %.1f ns after a comparator change",
                        analog.shortest_driver_wait_ps / 1000.0, analog.shortest_comparator_wait_ps / 1000.0));

        // Data path in TRAINED: Gray pairs 00 01 11 10 give levels 0 1 2 3
        $display("data in TRAINED");
        data = {4{8'b01_11_10_00}};
        repeat (8) @(posedge ck250);
        check("gray map", msb == 8'b1100_1100 && lsb == 8'b1010_1010,
              $sformatf("msb %b lsb %b", msb, lsb));
        data = 32'h0;

        // Wake with held codes
        $display("idle and wake");
        link_en = 1'b0;
        run_until(IDLE, 10, taken, reached);
        repeat (100) @(posedge word_clock);
        check("idle", state == IDLE && !driver_en && trim_m == held_m && trim_l == held_l,
              $sformatf("state %0d, driver_en %0b, codes %0d %0d", state, driver_en, trim_m, trim_l));
        saw_settle = 1'b0;
        @(negedge ck250) link_en = 1'b1;
        run_until(TRAINED, 100, taken, reached);
        check("wake", reached && taken <= 32 && !saw_settle && trim_m == held_m && trim_l == held_l,
              $sformatf("idle to trained %0d word clocks, codes %0d %0d", taken, trim_m, trim_l));

        // A flipped held code bit is corrected in place in IDLE
        $display("wake with a flipped code bit");
        link_en = 1'b0;
        run_until(IDLE, 10, taken, reached);
        dut.regs.word[12] = ~dut.regs.word[12];
        repeat (4) @(posedge word_clock);
        saw_settle = 1'b0;
        link_en = 1'b1;
        run_until(TRAINED, 100, taken, reached);
        check("flipped code", reached && taken <= 32 && !saw_settle && trim_m == held_m && trim_l == held_l,
              $sformatf("idle to trained %0d word clocks through SETTLE %0b, codes %0d %0d", taken, saw_settle,
                        trim_m, trim_l));

        // A flipped bit in TRAINED is corrected without leaving it
        $display("flipped code bit in TRAINED");
        dut.regs.word[3] = ~dut.regs.word[3];
        repeat (20) @(posedge word_clock);
        check("flipped in TRAINED", state == TRAINED && trained && trim_m == held_m && trim_l == held_l
                                    && dut.regs.word == dut.regs.stored,
              $sformatf("state %0d, codes %0d %0d", state, trim_m, trim_l));

        // Two flipped bits in IDLE clear the valid bit, so the wake trains fully
        $display("wake with two flipped code bits");
        link_en = 1'b0;
        run_until(IDLE, 10, taken, reached);
        dut.regs.word[5] = ~dut.regs.word[5];
        dut.regs.word[17] = ~dut.regs.word[17];
        repeat (4) @(posedge word_clock);
        check("valid cleared", !dut.regs.valid && state == IDLE, $sformatf("valid %0b", dut.regs.valid));
        saw_settle = 1'b0;
        link_en = 1'b1;
        run_until(TRAINED, 2500, taken, reached);
        check("two flipped codes", reached && saw_settle && near(trim_m, ideal_msb()) && near(trim_l, ideal_lsb()),
              $sformatf("trained after %0d word clocks through SETTLE %0b, codes %0d %0d", taken, saw_settle,
                        trim_m, trim_l));

        // Drop link_en in each training state, then wake
        foreach (drop_states[point]) begin
            logic [3:0] dropped_in;
            $display("link_en dropped %0d word clocks into state %0d", drop_delays[point], drop_states[point]);
            nominal_analog();
            reset_and_link();
            run_until(drop_states[point], 2500, taken, reached);
            repeat (drop_delays[point]) @(posedge word_clock);
            dropped_in = state;
            link_en = 1'b0;
            run_until(OFF, 10, taken, reached);
            check("drop to OFF", dropped_in == drop_states[point] && reached && !dut.regs.valid && !trained && !driver_en,
                  $sformatf("dropped in state %0d, now state %0d, valid %0b", dropped_in, state, dut.regs.valid));
            repeat (50) @(posedge word_clock);
            saw_settle = 1'b0;
            link_en = 1'b1;
            run_until(TRAINED, 2500, taken, reached);
            check("wake after drop", reached && saw_settle && near(trim_m, ideal_msb()) && near(trim_l, ideal_lsb()),
                  $sformatf("trained after %0d word clocks through SETTLE %0b, codes %0d %0d", taken, saw_settle,
                            trim_m, trim_l));
        end

        // Comparator offset with its flip next to a rail
        $display("comparator flip between trim codes 0 and 1, and 30 and 31, 0.5 mV noise");
        nominal_analog();
        analog.offset_v    = -15.0 * analog.trim_step_v;
        analog.noise_rms_v = 0.5e-3;
        reset_and_link();
        run_until(TRAINED, 2500, taken, reached);
        check("offset near low rail", reached && comp_trim == 5'd0,
              $sformatf("state %0d, comparator code %0d", state, comp_trim));
        analog.offset_v = 15.0 * analog.trim_step_v;
        reset_and_link();
        run_until(TRAINED, 2500, taken, reached);
        check("offset near high rail", reached && comp_trim == 5'd30,
              $sformatf("state %0d, comparator code %0d", state, comp_trim));

        // Ratio error of the LSB bridge
        // The LSB code is chosen for the ratio with the common code held, so the
        // outer level is not trimmed again and only the ratio is judged here.
        $display("LSB ratio error of 8 %%");
        nominal_analog();
        analog.lsb_current_a = 1.8e-3 * 1.08;
        reset_and_link();
        run_until(TRAINED, 2500, taken, reached);
        check("ratio error", reached && !cal_timeout && !trim_timeout && !range_error && !swap_error
                             && level_ratio(trim_m, trim_l) > 0.988 && level_ratio(trim_m, trim_l) < 1.012,
              $sformatf("codes %0d %0d, level ratio %.4f, outer level %.1f mV against %.1f mV", trim_m, trim_l,
                        level_ratio(trim_m, trim_l), 1.0e3 * analog.level(3, trim_m, trim_l),
                        1.0e3 * analog.outer_tap_v));

        // Unequal positive and negative levels
        $display("negative levels 2 %% larger");
        nominal_analog();
        analog.negative_gain = 1.02;
        train_case("unequal levels", 1'b1);

        // Opposite trip shifts in the two swap states
        $display("per-state trip shifts of 4 mV");
        nominal_analog();
        analog.shift_swap_low_v  = 4.0e-3;
        analog.shift_swap_high_v = -4.0e-3;
        train_case("per-state shift", 1'b1);

        // Offset on a trim code with noise
        $display("offset on a trim code, 0.5 mV noise, 10 seeds");
        noise_pass = 1'b1;
        for (seed = 1; seed <= 10; seed++) begin
            nominal_analog();
            analog.offset_v    = 4.5 * analog.trim_step_v;
            analog.noise_rms_v = 0.5e-3;
            analog.noise_seed  = seed;
            reset_and_link();
            run_until(TRAINED, 2500, taken, reached);
            if (!reached || cal_timeout || trim_timeout || range_error) begin
                noise_pass = 1'b0;
                $display("    seed %0d: state %0d, flags %0b %0b %0b", seed, state, cal_timeout, trim_timeout, range_error);
            end
        end
        check("noise", noise_pass, "no flag on any seed");

        // Offset beyond the trim range
        $display("comparator offset of 30 mV");
        nominal_analog();
        analog.offset_v = 30.0e-3;
        reset_and_link();
        run_until(FAULT, 2500, taken, reached);
        check("offset beyond range", reached && cal_timeout && !trained,
              $sformatf("state %0d after %0d word clocks, cal_timeout %0b", state, taken, cal_timeout));
        nominal_analog();
        analog.offset_v = -30.0e-3;
        reset_and_link();
        run_until(FAULT, 2500, taken, reached);
        check("negative offset beyond range", reached && cal_timeout && !trained,
              $sformatf("state %0d after %0d word clocks, cal_timeout %0b", state, taken, cal_timeout));

        // Dead swap
        $display("dead swap");
        nominal_analog();
        analog.swap_dead = 1'b1;
        train_case("dead swap", 1'b0);
        check("dead swap flag", swap_error && !range_error, $sformatf("swap_error %0b, range_error %0b",
                                                                       swap_error, range_error));

        // A lag longer than the wait must spoil the decisions
        $display("driver lag longer than W");
        nominal_analog();
        analog.driver_lag_ps = (WAIT_CODE + 2) * WORD_PS;
        reset_and_link();
        run_until(TRAINED, 2500, taken, reached);
        check("lag beyond wait", !reached || !near(trim_m, ideal_msb()) || !near(trim_l, ideal_lsb()),
              $sformatf("state %0d, codes %0d %0d (ideal %.2f %.2f)", state, trim_m, trim_l, ideal_msb(), ideal_lsb()));

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures != 0) $fatal(1, "tx_logic smoke test failed");
        $finish;
    end

endmodule
