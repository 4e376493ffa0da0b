// Reset testbench for unknown outputs
`timescale 1ps / 1ps

module tx_logic_reset_tb;

    logic        ck250 = 1'b0;
    logic        rst_n = 1'b0;
    logic        link_en = 1'bx;
    logic        prbs_en = 1'bx;
    logic [31:0] data = 'x;
    logic        comp_out;
    logic        standin_out;
    logic        inputs_defined = 1'b0;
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

    logic [47:0] outputs;
    int          edges = 0;
    int          unknown_bits = 0;
    int          reported = 0;

    always #2000 ck250 = ~ck250;

    tx_logic dut (.*);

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
        .comp_out   (standin_out)
    );

    assign comp_out = inputs_defined ? standin_out : 1'bx;

    assign outputs = {word_clock, msb, lsb, driver_en, trim_m, trim_l, comp_en, comp_sel, comp_neg,
                      comp_swap, comp_short, comp_trim, comp_clk, trained, cal_timeout, trim_timeout,
                      range_error, swap_error, state};

    // Count unknown output bits at every edge after the first one in reset
    always @(posedge ck250 or negedge ck250) begin
        edges++;
        if (edges > 1) begin
            for (int i = 0; i < $bits(outputs); i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    unknown_bits++;
                    if (reported < 10) begin
                        reported++;
                        $display("  unknown output bit %0d at %0t ps (state %b)", i, $time, state);
                    end
                end
            end
        end
    end

    initial begin
        $display("tx_logic reset test");

        // Hold reset with unknown inputs, then with known ones
        $display("reset with unknown inputs");
        repeat (10) @(posedge ck250);
        $display("reset with known inputs");
        link_en        = 1'b0;
        prbs_en        = 1'b0;
        data           = 32'h0;
        inputs_defined = 1'b1;
        repeat (10) @(posedge ck250);

        // Release reset between clock edges and train
        $display("training after reset");
        #1000 rst_n = 1'b1;
        link_en = 1'b1;
        wait (state == 4'd4 || state == 4'd7);
        $display("  state %0d, codes %0d %0d %0d", state, trim_m, trim_l, comp_trim);

        // Send PRBS7, idle and wake
        $display("PRBS7, idle and wake");
        prbs_en = 1'b1;
        repeat (200) @(posedge ck250);
        link_en = 1'b0;
        repeat (200) @(posedge ck250);
        link_en = 1'b1;
        repeat (200) @(posedge ck250);

        // Reset again in the middle of operation
        $display("reset while trained");
        rst_n = 1'b0;
        repeat (10) @(posedge ck250);

        $display("edges checked = %0d", edges - 1);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        if (unknown_bits != 0) $fatal(1, "tx_logic has unknown outputs");
        $finish;
    end

    // Stop a run that never reaches TRAINED or FAULT
    initial begin
        repeat (12000) @(posedge ck250);
        $display("reset test did not finish within 12000 clock cycles");
        $fatal(1, "tx_logic reset test timed out");
    end

endmodule
